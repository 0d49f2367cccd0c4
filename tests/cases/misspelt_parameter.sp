Divider with a misspelt resistor model parameter
V1 top 0 1
R1 top mid rmodel r=1k
R2 mid 0 rmodel r=1k
.model rmodel r tc9=1e-3
.control
op
print v(mid)
.endc
.end
