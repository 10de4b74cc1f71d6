MOSFET with a model no kit defines
vd       d        0   1
vg       g        0   1
m1       d        g   0 0 nokitmodel w=1 l=1
.end
