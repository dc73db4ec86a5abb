buffer: output levels in the four input states, delays and static current

* Supplies
vsupply vdd 0 {vdd}
vlogic vdd_logic 0 {vdd_logic}

* cmp at 3.3 V and hold at 1.2 V, each through 1k with 100 ns edges
* States (cmp, hold): 01 to 20 us, 00 to 40 us, 10 to 60 us, 00 to 80 us, 01 to 100 us, 11 to 120 us
* A 100 us ramp of cmp from 160 us stands for a slow decision near balance.
vcmp cmp_source 0 pwl(0 0 40u 0 40.1u {vdd} 60u {vdd} 60.1u 0 100u 0 100.1u {vdd} 140u {vdd} 140.1u 0
+ 160u 0 260u {vdd})
rcmp cmp_source cmp 1k
vhold hold_source 0 pwl(0 {vdd_logic} 20u {vdd_logic} 20.1u 0 80u 0 80.1u {vdd_logic} 120u {vdd_logic}
+ 120.1u 0)
rhold hold_source hold 1k

* Device, the power-stage disable and the controller input
xdut vdd vdd_logic 0 cmp hold otp cmp_logic buffer
cotp otp 0 100f
ccmp_logic cmp_logic 0 5f

.tran 10n 270u

* Levels in each state, named by cmp (cool or hot) and hold
.meas tran otp_cool_hold find v(otp) at=18u
.meas tran otp_cool find v(otp) at=38u
.meas tran otp_hot find v(otp) at=58u
.meas tran otp_hot_hold find v(otp) at=118u
.meas tran logic_cool_hold find v(cmp_logic) at=18u
.meas tran logic_cool find v(cmp_logic) at=38u
.meas tran logic_hot find v(cmp_logic) at=58u
.meas tran logic_hot_hold find v(cmp_logic) at=118u

* Edges at half swing, cmp where it crosses vdd_logic/2
* The sense inverter switches near 0.6 V, so timing cmp at vdd/2 would put 30 ns of input ramp into the delay.
.meas tran cmp_rise when v(cmp)='vdd_logic/2' rise=1
.meas tran cmp_fall when v(cmp)='vdd_logic/2' fall=1
.meas tran hold_fall when v(hold)='vdd_logic/2' fall=1
.meas tran hold_rise when v(hold)='vdd_logic/2' rise=1
.meas tran cmp_logic_rise when v(cmp_logic)='vdd_logic/2' rise=1
.meas tran cmp_logic_fall when v(cmp_logic)='vdd_logic/2' fall=1
.meas tran otp_fall_hold when v(otp)='vdd_logic/2' fall=1
.meas tran otp_rise_cmp when v(otp)='vdd_logic/2' rise=1
.meas tran otp_fall_cmp when v(otp)='vdd_logic/2' fall=2
.meas tran otp_rise_hold when v(otp)='vdd_logic/2' rise=2

* Delays
.meas tran delay_logic_rise_us param='(cmp_logic_rise - cmp_rise) * 1e6'
.meas tran delay_logic_fall_us param='(cmp_logic_fall - cmp_fall) * 1e6'
.meas tran delay_otp_rise_us param='(otp_rise_cmp - cmp_rise) * 1e6'
.meas tran delay_otp_fall_us param='(otp_fall_cmp - cmp_fall) * 1e6'
.meas tran delay_hold_rise_us param='(otp_rise_hold - hold_rise) * 1e6'
.meas tran delay_hold_fall_us param='(otp_fall_hold - hold_fall) * 1e6'
.meas tran delay_us param='max(max(max(delay_logic_rise_us, delay_logic_fall_us), max(delay_otp_rise_us, delay_otp_fall_us)), max(delay_hold_rise_us, delay_hold_fall_us))'

* Input threshold on the slow ramp
.meas tran threshold_v find v(cmp) when v(cmp_logic)='vdd_logic/2' rise=1 td=150u

* Static current from the logic rail, cmp at each rail
.meas tran idd_logic_low avg i(vlogic) from=25u to=39u
.meas tran idd_logic_high avg i(vlogic) from=45u to=59u
.meas tran idd_logic_na param='max(-idd_logic_low, -idd_logic_high) * 1e9'

.end
