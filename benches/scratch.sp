scratch core balance
xcore vdd 0 tap inp a mid c1 c2 c3 c4 g da db core
vdd vdd 0 {vdd}
vinp inp 0 1.2
vc1 c1 0 1.45
vc2 c2 0 1.45
vc3 c3 0 1.45
vc4 c4 0 1.45
vtap tap 0 1.2
va a 0 1.2
vg g 0 2.0
vda da 0 2
vdb db 0 2
.control
set num_threads=1
foreach t -40 27 120 140 160
option temp=$t
dc vinp 0.8 1.4 1m
let d=i(vc1)-i(vc2)
meas dc vtr find v(inp) when d=0
meas dc ic find i(vc1) when d=0
echo temp $t
print vtr ic
end
.endc
.end
