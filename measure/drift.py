"""Trimmed offset drift: search at 27 C, hold the code at -40 C and 85 C.

The search runs in one ngspice session on the core, bias, DAC and level
shifters with the LO held static in each state in turn, and decides each bit on the sign of the IF
differential DC itself, so the figure is the drift of the trimmed IF offset
without the comparator and with the LO static, which leaves out the offset
that the running LO adds. Writes its deck into $SIGNOFF_DIR and runs it there.
"""

import re
import subprocess

from .common import ROOT, main_guard, report, run_folder, signoff_netlist, supply, write_spiceinit
from .waveform import MeasurementError

TEMPERATURES = {"offset_cold": -40, "offset_hot": 85}
RESULT = re.compile(r"^(code|offset_room|offset_cold|offset_hot)\s*=\s*(\S+)", re.MULTILINE)

# The LO input is held in each of its two states in turn and the IF offset is
# the mean of the two. With the LO idle the quad would sit at balance as a
# linear amplifier of its own mismatch, which the running macro never sees.
SETTLE = """\
  alter vlo_static dc = 0.3
  tran 1n 300n
  let vif = v(if_p) - v(if_n)
  meas tran phase_high avg vif from=250n to=295n
  set phase_high = "$&phase_high"
  alter vlo_static dc = -0.3
  tran 1n 300n
  let vif = v(if_p) - v(if_n)
  meas tran phase_low avg vif from=250n to=295n
  let offset = ($phase_high + phase_low) / 2
"""


def set_code(variable):
    lines = []
    for bit in range(6):
        lines += [f"  let level = (floor(${variable} / {2 ** bit}) - 2 * floor(${variable} / {2 ** (bit + 1)})) * {{vddl}}",
                  f"  alter vt{bit} dc = $&level"]
    return "\n".join(lines).replace("{vddl}", "$vddl")


def deck(header, netlist, vddl):
    sources = "\n".join(f"vt{bit} t{bit}_s 0 dc 0\nrt{bit} t{bit}_s t{bit} 50" for bit in range(6))
    holds = "\n".join(
        f"option temp = {temp}\n{SETTLE}echo \"{name} = $&offset\"" for name, temp in TEMPERATURES.items())
    return f"""drift: trim search at 27 C, code held at -40 C and 85 C
.include {header}
.include {netlist}
.include {ROOT}/benches/trim_fixture.inc
{sources}
rlo_p lo_p 0 50
rlo_n lo_n 0 50
rrf_p rf_p 0 50
rrf_n rf_n 0 50
xm_cmp bias_cmp bias_cmp 0 0 sg13_hv_nmos w=4u l=2u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
vlo_static xlo.lo_in_p xlo.lo_in_n dc 0
.options method=gear reltol=1e-4
.control
set num_threads=1
set vddl = {vddl}
save v(if_p) v(if_n)

* successive approximation on the sign of the IF differential
set code = 0
set weight = 32
while $weight >= 1
  let trial = $code + $weight
  set trial = "$&trial"
{set_code("trial")}
{SETTLE}  if offset > 0
    set code = "$trial"
  end
  let next = floor($weight / 2)
  set weight = "$&next"
  destroy all
end

* hold the code
{set_code("code")}
{SETTLE}echo "code = $code"
echo "offset_room = $&offset"
{holds}
.endc
.end
"""


def drift(results):
    """Largest change of the trimmed offset from 27 C, in mV."""
    missing = {"offset_room", *TEMPERATURES} - results.keys()
    if missing:
        raise MeasurementError(f"the search printed no {sorted(missing)[0]}")
    room = results["offset_room"]
    return max(abs(results[name] - room) for name in TEMPERATURES) * 1e3


def parse(log_text):
    results = {}
    for name, value in RESULT.findall(log_text):
        try:
            results[name] = float(value)
        except ValueError as error:
            raise MeasurementError(f"{name}: unreadable value {value}") from error
    return results


def main():
    folder = run_folder()
    header, netlist = signoff_netlist()
    vddl = supply("SIGNOFF_VDDL")
    write_spiceinit(folder)
    (folder / "drift.sp").write_text(deck(header, netlist, vddl))
    run = subprocess.run(["ngspice", "-b", "drift.sp"], cwd=folder, capture_output=True, text=True)
    (folder / "drift.log").write_text(run.stdout + run.stderr)
    # "error" as a word: a singular-matrix warning names nets such as mirror_gate
    if run.returncode != 0 or re.search(r"\berror", run.stderr, re.IGNORECASE):
        raise MeasurementError(f"ngspice failed, see {folder / 'drift.log'}")
    results = parse(run.stdout)
    report({"drift_mv": drift(results), "trim_code": results.get("code", -1),
            "offset_room_mv": results["offset_room"] * 1e3})


if __name__ == "__main__":
    main_guard(main)
