* ---------------------------------------------------------------------------
* fake_kit.sp: small pad hierarchy with one ESD device
* ---------------------------------------------------------------------------

.subckt fake_top pad vss
+ gate
xmid pad gate vss
+ fake_mid
xclamp pad vss fake_leaf
.ends fake_top

* not placed under fake_top
.subckt fake_spare a
r1 a 0 1
.ends fake_spare

.subckt fake_mid pad gate vss
xleaf pad gate fake_leaf
xesd pad gate vss vss sky130_fd_pr__esd_nfet_g5v0d10v5 m=1 w=5.4
+ l=0.6 mult=1 sa=0.265 sb=0.265
.ends fake_mid

.subckt fake_leaf a b
r1 a b 1k
.ends fake_leaf
