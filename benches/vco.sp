vco quick
.options num_threads=1
VDD avdd 0 {vdd}
VEN en 0 {vdd}
VC vctrl 0 1.0
XV avdd 0 en vctrl p0 p1 p2 p3 p4 p5 p6 p7 p8 vco
.tran 5n 10u
.control
run
meas tran t1 when v(p0)=1.5 rise=3
meas tran t2 when v(p0)=1.5 rise=6
let f = 3/(t2-t1)
echo "f = $&f"
.endc
.end
