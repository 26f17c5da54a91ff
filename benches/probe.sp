probe deck
vdda vdda 0 {vdd}
vddd vddd 0 {vddd}
vin in 0 0.6
xc vddd 0 in clk bp_clkgen
.control
set num_threads=1
op
print v(xc.x1) v(xc.y1) v(xc.y2) v(clk) i(vddd)
.endc
.end
