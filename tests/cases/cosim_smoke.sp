tomtrip_cal in ngspice through d_cosim with a behavioural comparator

* Compile the controller first, from the project root:
*   iverilog -g2012 -o build/cosim/tomtrip_cal.vvp rtl/tomtrip_cal.sv
* then run this deck from the project root:
*   ngspice -b tests/cases/cosim_smoke.sp

.param vdd_logic=1.2
.param distance=3.25
.param mirror=1.5

* Supply and stimulus through 1k with real edges
* The clock starts at once. d_cosim holds every output at 0 until the controller's first event,
* and a reset that is low from time 0 gives Icarus no falling edge, so the first rising clock
* edge is what applies it (at 0.13 us here).
vlogic vdd_logic 0 {vdd_logic}
vclock clock_source 0 pulse(0 {vdd_logic} 0 200n 200n 9.8u 20u)
rclock clock_source clk 1k
cclock clk 0 10f
vreset reset_source 0 pwl(0 0 30u 0 30.2u {vdd_logic})
rreset reset_source rst_n 1k
creset rst_n 0 10f

* Analog to digital
* One threshold and no undefined band, because Icarus takes 0 to x and x to 1 as two
* rising edges and the controller would step twice on every clock.
.model to_logic adc_bridge in_low={0.5*vdd_logic} in_high={0.5*vdd_logic}
+ rise_delay=2n fall_delay=2n
abridge_in [clk rst_n cmp_logic] [clk_d rst_n_d cmp_logic_d] to_logic

* Controller: inputs in port order, then outputs in port order, vectors MSB first
.model controller d_cosim simulation="ivlng" sim_args=["build/cosim/tomtrip_cal.vvp"] delay=1n
acontroller [clk_d rst_n_d cmp_logic_d]
+ [trim4_d trim3_d trim2_d trim1_d trim0_d swap_d cal_d hold_d done_d cal_fault_d
+  s4_d s3_d s2_d s1_d s0_d w4_d w3_d w2_d w1_d w0_d] controller

* Digital to analog
.model to_analog dac_bridge out_low=0 out_high={vdd_logic} out_undef={0.5*vdd_logic}
+ t_rise=5n t_fall=5n
abridge_out [trim4_d trim3_d trim2_d trim1_d trim0_d swap_d cal_d hold_d done_d cal_fault_d
+ s4_d s3_d s2_d s1_d s0_d w4_d w3_d w2_d w1_d w0_d]
+ [trim4_drive trim3_drive trim2_drive trim1_drive trim0_drive swap_drive cal hold done cal_fault
+  s4 s3 s2 s1 s0 w4 w3 w2 w1 w0] to_analog

* Controls to the comparator through the output impedance of a logic gate
rtrim4 trim4_drive trim4 1k
rtrim3 trim3_drive trim3 1k
rtrim2 trim2_drive trim2 1k
rtrim1 trim1_drive trim1 1k
rtrim0 trim0_drive trim0 1k
rswap swap_drive swap 1k
ctrim4 trim4 0 5f
ctrim3 trim3 0 5f
ctrim2 trim2 0 5f
ctrim1 trim1 0 5f
ctrim0 trim0 0 5f
cswap swap 0 5f

* Comparator stand-in: the trim code against a threshold of 16 + X - m straight and 16 - X - m swapped
btrim code 0 v = (16*v(trim4) + 8*v(trim3) + 4*v(trim2) + 2*v(trim1) + v(trim0)) / {vdd_logic}
bcmp cmp_raw 0 v = {vdd_logic} * ( v(swap)/{vdd_logic} * 0.5*(1 + tanh(8*(v(code) - (16 - distance - mirror))))
+ + (1 - v(swap)/{vdd_logic}) * 0.5*(1 + tanh(8*((16 + distance - mirror) - v(code)))) )
bs s_code 0 v = (16*v(s4) + 8*v(s3) + 4*v(s2) + 2*v(s1) + v(s0)) / {vdd_logic}
bw w_code 0 v = (16*v(w4) + 8*v(w3) + 4*v(w2) + 2*v(w1) + v(w0)) / {vdd_logic}
rcmp cmp_raw cmp_logic 100k
ccmp cmp_logic 0 20p

.options method=gear reltol=1e-4

.control
set num_threads=1
tran 100n 1.1m
meas tran release_time when v(rst_n)={0.5*vdd_logic} rise=1
meas tran done_time when v(done)={0.5*vdd_logic} rise=1
meas tran hold_time when v(hold)={0.5*vdd_logic} fall=1
let done_us = done_time * 1e6
let hold_us = hold_time * 1e6
let cycles = floor((done_time - release_time) / 20u) + 1
print done_us hold_us cycles
meas tran trim_code find v(code) at=1.05m
meas tran s_code find v(s_code) at=1.05m
meas tran w_code find v(w_code) at=1.05m
meas tran cal_fault find v(cal_fault) at=1.05m
.endc
.end
