"""Power-up bench: the whole circuit with tomtrip_cal in the loop through d_cosim, from a 10 us ramp."""

import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

import calibration  # noqa: E402
import spice  # noqa: E402
from trip import TripBench  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
RAMP_S = 10e-6
RESET_RELEASE_S = 30e-6
# Past the 2 ms limit, so a late valid OTP still gives a figure and leaves time for the idle current
STOP_S = 2.2e-3
PRINT_STEP_S = 0.5e-6
# A 2 us largest step is 1/10 of the clock period. The clock edges and the controller's events
# add their own breakpoints.
MAX_STEP_S = 2e-6
# The last time point may fall a rounding short of the stop time
END_S = STOP_S - 1e-6
TRIP_C = 140.0
FIGURE = re.compile(r"^\s*([a-z_0-9]+)\s*=\s*([-+0-9.eE]+)", re.MULTILINE)
MEASURED = ("done_time", "otp_end", "hold_end", "done_end", "fault_end", "otp_low_before_done",
            "code_end", "straight_end", "swapped_end", "idd_average", "apply_time", "cmp_at_apply")

# Waveforms for the datasheet's power-up plot: the CSV's columns and the vectors that ngspice writes
WAVEFORMS = (("time_s", "time"), ("vdd_v", "v(vdd)"), ("tap_v", "v(xdut.tap)"), ("code", "v(code)"),
             ("hold_v", "v(hold)"), ("otp_v", "v(otp)"))
WAVEFORM_TEXT = "power_up_waveforms.txt"
WAVEFORM_CSV = "power_up.csv"


def power_up_deck(environment, temperature, vvp):
    vdd = float(environment["SIGNOFF_VDD"])
    logic = float(environment["SIGNOFF_VDD_LOGIC"])
    half = 0.5 * logic
    top = (ROOT / "circuits" / "tomtrip.spice").read_text()
    bits = ["trim4", "trim3", "trim2", "trim1", "trim0", "swap", "cal", "hold", "done", "cal_fault",
            "s4", "s3", "s2", "s1", "s0", "w4", "w3", "w2", "w1", "w0"]
    digital = " ".join(f"{name}_d" for name in bits)
    analog = " ".join(f"{name}_c" for name in bits)
    written = " ".join(vector for _, vector in WAVEFORMS[1:])
    return f"""* power-up bench
.include {environment["SIGNOFF_HEADER"]}
.include {environment["SIGNOFF_NETLIST"]}
{top}

* Both rails from a 10 us ramp
vvdd vdd_source 0 pwl(0 0 {RAMP_S} {vdd})
rvdd vdd_source vdd 1
vvdd_logic logic_source 0 pwl(0 0 {RAMP_S} {logic})
rvdd_logic logic_source vdd_logic 1

* Clock at 50 kHz and reset, through 1k with real edges
vclock clock_source 0 pulse(0 {logic} 0 200n 200n 9.8u 20u)
rclock clock_source clk 1k
cclock clk 0 10f
vreset reset_source 0 pwl(0 0 {RESET_RELEASE_S} 0 {RESET_RELEASE_S + 200e-9} {logic})
rreset reset_source rst_n 1k
creset rst_n 0 10f

* One threshold and no undefined band, so Icarus never sees x between two levels
.model to_logic adc_bridge in_low={half} in_high={half} rise_delay=2n fall_delay=2n
abridge_in [clk rst_n cmp_logic] [clk_d rst_n_d cmp_logic_d] to_logic
* ngspice lowercases the deck, so the controller image is named relative to the run folder,
* which is ngspice's working directory.
.model controller d_cosim simulation="ivlng" sim_args=["{vvp.name}"] delay=1n
acontroller [clk_d rst_n_d cmp_logic_d] [{digital}] controller
.model to_analog dac_bridge out_low=0 out_high={logic} out_undef={half} t_rise=100n t_fall=100n
abridge_out [{digital}] [{analog}] to_analog

* Controller outputs into the IP through 1k
rtrim0 trim0_c trim0 1k
rtrim1 trim1_c trim1 1k
rtrim2 trim2_c trim2 1k
rtrim3 trim3_c trim3 1k
rtrim4 trim4_c trim4 1k
rswap swap_c swap 1k
rcal cal_c cal 1k
rhold hold_c hold 1k
xdut vdd vdd_logic 0 trim0 trim1 trim2 trim3 trim4 swap cal hold otp cmp_logic tomtrip

* OTP into the power-stage disable
cotp otp 0 100f
ccmp_logic cmp_logic 0 5f

* Codes as voltages for the measures
bcode code 0 v = (16*v(trim4_c) + 8*v(trim3_c) + 4*v(trim2_c) + 2*v(trim1_c) + v(trim0_c)) / {logic}
bstraight straight 0 v = (16*v(s4_c) + 8*v(s3_c) + 4*v(s2_c) + 2*v(s1_c) + v(s0_c)) / {logic}
bswapped swapped 0 v = (16*v(w4_c) + 8*v(w3_c) + 4*v(w2_c) + 2*v(w1_c) + v(w0_c)) / {logic}

* A 1 Tohm shunt on every node eases convergence in the ramp. It adds about 3 pA to the supply current.
.option rshunt=1e12

.control
set num_threads=1
option temp={temperature}
save v(otp) v(done_c) v(hold_c) v(cal_c) v(cal_fault_c) v(cmp_logic) v(code) v(straight) v(swapped) i(vvdd)
save v(vdd) v(xdut.tap) v(hold)
tran {PRINT_STEP_S} {STOP_S} 0 {MAX_STEP_S}
meas tran done_time when v(done_c)={half} rise=1
meas tran otp_end find v(otp) at={END_S}
meas tran hold_end find v(hold_c) at={END_S}
meas tran done_end find v(done_c) at={END_S}
meas tran fault_end find v(cal_fault_c) at={END_S}
meas tran code_end find v(code) at={END_S}
meas tran straight_end find v(straight) at={END_S}
meas tran swapped_end find v(swapped) at={END_S}
meas tran apply_time when v(cal_c)={half} fall=1
meas tran cmp_at_apply find v(cmp_logic) when v(cal_c)={half} fall=1
let before_done = done_time - 2u
let after_done = done_time + 50u
meas tran otp_low_before_done min v(otp) from=15u to=$&before_done
meas tran idd_average avg i(vvdd) from=$&after_done to={END_S}
set wr_singlescale
set wr_vecnames
wrdata {WAVEFORM_TEXT} {written}
.endc
.end
"""


def run_power_up(environment, temperature, vvp, folder):
    """ngspice output of the power-up run."""
    deck = folder / "power_up.sp"
    deck.write_text(power_up_deck(environment, temperature, vvp))
    run = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True,
                         env=dict(environment, PDK="ihp-sg13g2"))
    (folder / "power_up.log").write_text(run.stdout + run.stderr)
    if run.returncode != 0:
        raise spice.SpiceError(f"ngspice exited with {run.returncode}, see power_up.log")
    write_waveforms(folder / WAVEFORM_TEXT, folder / WAVEFORM_CSV)
    (folder / WAVEFORM_TEXT).unlink()
    return run.stdout


def write_waveforms(source, target):
    """ngspice's wrdata table of the power-up run as a CSV with our column names."""
    rows = [line.split() for line in source.read_text().splitlines() if line.strip()]
    expected = [vector for _, vector in WAVEFORMS]
    if not rows or rows[0] != expected:
        raise spice.SpiceError(f"{source.name} does not start with the columns {' '.join(expected)}")
    if len(rows) < 3:
        raise spice.SpiceError(f"{source.name} holds no waveform")
    try:
        values = [[float(field) for field in row] for row in rows[1:] if len(row) == len(expected)]
    except ValueError as error:
        raise spice.SpiceError(f"{source.name} is garbled: {error}") from None
    if len(values) != len(rows) - 1:
        raise spice.SpiceError(f"{source.name} has rows of the wrong length")
    if any(later[0] < earlier[0] for earlier, later in zip(values, values[1:])):
        raise spice.SpiceError(f"{source.name}: time runs backwards")
    lines = [",".join(name for name, _ in WAVEFORMS)]
    lines += [",".join(f"{value:.8g}" for value in row) for row in values]
    target.write_text("\n".join(lines) + "\n")


def read_figures(text):
    figures = {name: float(value) for name, value in FIGURE.findall(text)}
    missing = [name for name in MEASURED if name not in figures]
    if missing:
        raise spice.SpiceError("power-up run gave no " + ", ".join(missing))
    return figures


def judge(figures, temperature, logic, reference_code):
    """Figures of the power-up run: valid OTP time, wrong results and the idle current."""
    half = 0.5 * logic
    expected_hot = temperature > TRIP_C
    wrong = []
    if figures["done_end"] < half:
        wrong.append("done low at the end")
    if figures["hold_end"] > half:
        wrong.append("hold high at the end")
    if figures["fault_end"] > half:
        wrong.append("cal_fault raised")
    if (figures["otp_end"] > half) != expected_hot:
        wrong.append("OTP wrong at the end")
    if figures["otp_low_before_done"] < half:
        wrong.append("OTP fell before done")
    if abs(round(figures["code_end"]) - reference_code) > 1:
        wrong.append(f"code {round(figures['code_end'])} against {reference_code} from operating points")
    return {
        "valid_ms": figures["done_time"] * 1e3,
        "wrong_otp": len(wrong),
        "idd_ua": -figures["idd_average"] * 1e6,
        "code": round(figures["code_end"]),
        "code_straight": round(figures["straight_end"]),
        "code_swapped": round(figures["swapped_end"]),
        "apply_ms": figures["apply_time"] * 1e3,
        "cmp_at_apply": figures["cmp_at_apply"],
    }, wrong


def main(arguments=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--temperature", type=float, help="die temperature instead of the corner's")
    options = parser.parse_args(arguments)
    environment = dict(os.environ)
    folder = Path(environment.get("SIGNOFF_DIR", "."))
    try:
        environment["SIGNOFF_NETLIST"] = str(spice.lumped_netlist(environment))
        temperature = options.temperature if options.temperature is not None else float(environment["SIGNOFF_TEMP"])
        logic = float(environment["SIGNOFF_VDD_LOGIC"])

        # Operating-point calibration at the same temperature, for the code check
        environment_at = dict(environment, SIGNOFF_TEMP=str(temperature))
        straight, swapped, reference_code, fault = TripBench(environment_at, held=False).calibrate()

        vvp = folder / "tomtrip_cal.vvp"
        subprocess.run(["iverilog", "-g2012", "-o", str(vvp), str(ROOT / "rtl" / "tomtrip_cal.sv")], check=True)
        kit_init = Path(environment.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "ngspice" / ".spiceinit"
        (folder / ".spiceinit").write_text(kit_init.read_text())
        output = run_power_up(environment, temperature, vvp, folder)
        figures, wrong = judge(read_figures(output), temperature, logic, reference_code)
    except (spice.SpiceError, calibration.SearchError, subprocess.CalledProcessError, KeyError, ValueError, OSError) as error:
        print(f"power-up bench failed: {error}", file=sys.stderr)
        return 1
    for reason in wrong:
        print(f"wrong: {reason}")
    print(f"reference_code = {reference_code}")
    print(f"reference_straight = {straight}")
    print(f"reference_swapped = {swapped}")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
