level_up: delay of both edges and static current

* Supplies
vsupply vdd 0 {vdd}
vlogic vdd_logic 0 {vdd_logic}

* Input from the 1.2 V logic through 1k with 1 us edges
vstimulus in_source 0 pwl(0 0 20u 0 21u {vdd_logic} 60u {vdd_logic} 61u 0)
rsource in_source in 1k

* Device and its load of switch gates
xdut vdd vdd_logic 0 in out level_up
cload out 0 20f

.tran 10n 100u

* Delays from the input's half swing to the output's
.meas tran input_rise when v(in)='vdd_logic/2' rise=1
.meas tran output_rise when v(out)='vdd/2' rise=1
.meas tran input_fall when v(in)='vdd_logic/2' fall=1
.meas tran output_fall when v(out)='vdd/2' fall=1
.meas tran delay_rise_us param='(output_rise - input_rise) * 1e6'
.meas tran delay_fall_us param='(output_fall - input_fall) * 1e6'
.meas tran delay_us param='max(delay_rise_us, delay_fall_us)'

* Output levels
.meas tran out_high find v(out) at=55u
.meas tran out_low find v(out) at=95u

* Static current in both input states, long after each edge
.meas tran idd_high avg i(vsupply) from=40u to=58u
.meas tran idd_low avg i(vsupply) from=80u to=98u
.meas tran idd_logic_high avg i(vlogic) from=40u to=58u
.meas tran idd_logic_low avg i(vlogic) from=80u to=98u
.meas tran idd_na param='max(-idd_high, -idd_low) * 1e9'
.meas tran idd_logic_na param='max(-idd_logic_high, -idd_logic_low) * 1e9'

.end
