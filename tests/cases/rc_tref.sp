RC with a capacitor model carrying tref, as the sky130 models do
vin      in       0   1
r1       in       out 1k
c1       out      0   mcap 1p
.model mcap c tc1=0 tc2=0 tref=25
.end
