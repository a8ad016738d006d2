"""What the command benches of the trimmed circuit, tempco (bench/tempco.py) and model
(bench/model.py), share: the calibration deck, and the check of an ngspice log. Each bench keeps its
own runs and reads its own figures.

calibration_deck: the whole circuit (spice/sievetrimref.spice, the SAR through d_cosim) at 27 C, the
calmc stimulus (supply up within 1 us, RST_N at 2 us, the 1 MHz clock), and the code read back 5 us
after READY rises, printed as `code = N`.

check_log: any error line or a non-zero exit fails the run, with one exception. While gmin stepping
searches a temperature point of the run-mode sweep, an iterate can take Rf's body expression out of
range (res_xhigh_po in out_filter: "Error: ... out of range for ^" or "for -", then "in line
b.xdut.xana.xflt.xr<n>.brbody"); ngspice then goes on stepping and converges. Such an error is let
pass only in a sweep (sweep_points given), only in that expression, and only when the sweep then
completes all its points (the bench's own figures and checks still apply).
"""
import re


class RunError(Exception):
    """An ngspice run that failed; the message says how."""


def check_log(text, rc, sweep_points=None):
    """Raise RunError unless the run ended well (see the module's text for the one error let pass)."""
    lines = text.splitlines()
    errors, overflow = [], False
    for i, line in enumerate(lines):
        if re.match(r"^(?:Error|.*fatal)", line, re.I):
            nxt = lines[i + 1].strip() if i + 1 < len(lines) else ""
            if (sweep_points and re.match(r"^Error: .* out of range for \S+$", line)
                    and re.match(r"^in line b\.xdut\.xana\.xflt\.xr\d+\.brbody$", nxt)):
                overflow = True
            else:
                errors.append(line)
    if rc != 0 or errors:
        raise RunError(f"exit {rc}" + (f"; {errors[0]}" if errors else ""))
    if overflow:
        rows = re.findall(r"No\. of Data Rows : (\d+)", text)
        if not rows or int(rows[-1]) != sweep_points:
            raise RunError("an overflow, and the sweep did not complete")


def calibration_deck(title, header, netlist, root):
    """The deck's text: title line, the corner's header at 27 C, the leaves' netlist, the project root."""
    return f"""{title}
{header}
.include {netlist}
.include {root}/spice/sievetrimref_analog.spice
.include {root}/spice/sievetrimref.spice
.model sar_ctrl_cosim d_cosim simulation="{root}/build/cosim/sar_cosim.so" delay=0.1n
VDDA vdda 0 PWL(0 0 1u {{vdd}})
VRST rst_n 0 PWL(0 0 2u 0 2.01u {{vdd}})
VCLK clk 0 PULSE(0 {{vdd}} 0.5u 2n 2n 498n 1u)
xdut vdda 0 vref clk rst_n ready t5 t4 t3 t2 t1 t0 sievetrimref
CLOAD vref 0 2p
.csparam c_vdd={{vdd}}
.control
save v(ready) v(t5) v(t4) v(t3) v(t2) v(t1) v(t0)
tran 20n 145u 0 50n
let vh = $&c_vdd/2
meas tran t_rdy when v(ready)=$&vh rise=1
let t_end = t_rdy + 5u
meas tran b5 find v(t5) at=$&t_end
meas tran b4 find v(t4) at=$&t_end
meas tran b3 find v(t3) at=$&t_end
meas tran b2 find v(t2) at=$&t_end
meas tran b1 find v(t1) at=$&t_end
meas tran b0 find v(t0) at=$&t_end
let code = 32*(b5 gt vh) + 16*(b4 gt vh) + 8*(b3 gt vh) + 4*(b2 gt vh) + 2*(b1 gt vh) + (b0 gt vh)
echo "code = $&code"
.endc
.end
"""
