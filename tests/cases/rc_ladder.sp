RC ladder, 500 sections of 10 ohm and 10 fF
vin      in       0 pulse(0 1 1n 10p 10p 1 2)
xladder  in       out ladder500
.save v(out)

.subckt section  a b
r1       a        b 10
c1       b        0 10f
.ends section

.subckt ladder10 a b
x1       a        n1 section
x2       n1       n2 section
x3       n2       n3 section
x4       n3       n4 section
x5       n4       n5 section
x6       n5       n6 section
x7       n6       n7 section
x8       n7       n8 section
x9       n8       n9 section
x10      n9       b  section
.ends ladder10

.subckt ladder100 a b
x1       a        n1 ladder10
x2       n1       n2 ladder10
x3       n2       n3 ladder10
x4       n3       n4 ladder10
x5       n4       n5 ladder10
x6       n5       n6 ladder10
x7       n6       n7 ladder10
x8       n7       n8 ladder10
x9       n8       n9 ladder10
x10      n9       b  ladder10
.ends ladder100

.subckt ladder500 a b
x1       a        n1 ladder100
x2       n1       n2 ladder100
x3       n2       n3 ladder100
x4       n3       n4 ladder100
x5       n4       b  ladder100
.ends ladder500
.end
