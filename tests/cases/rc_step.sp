RC step, 1 kohm into 1 pF
vin      in       0   pulse(0 1 1n 1p 1p 10n 40n)
r1       in       out 1k
c1       out      0   1p
.save v(in) v(out)
.end
