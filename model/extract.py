"""Block simulations that give the model its parameters at one corner.

Each deck includes the corner's model header and the cells' netlist, which
signoff passes as SIGNOFF_HEADER and SIGNOFF_NETLIST. Outside signoff they
come from sizing/kit.py and circuits/.
"""

import os
import subprocess
import sys

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))
sys.path.insert(0, os.path.join(ROOT, "sizing"))
import kit  # noqa: E402
import measure  # noqa: E402

CELLS = ["pbs_bias", "pbs_ota", "pbs_gainnet", "pbs_replica", "pbs_pseudores", "pbs_integrator", "pbs_injector"]
INPUT_DC = 0.04


class ExtractError(RuntimeError):
    pass


def environment(workdir):
    """Header and netlist: signoff's, or made here for a local run."""
    header = os.environ.get("SIGNOFF_HEADER")
    netlist = os.environ.get("SIGNOFF_NETLIST")
    if header and netlist:
        return header, netlist

    corner = os.environ.get("SIGNOFF_CORNER", "tt")
    header = os.path.join(workdir, "header.spice")
    with open(header, "w") as handle:
        handle.write(kit.header(corner))
    netlist = os.path.join(workdir, "cells.spice")
    with open(netlist, "w") as handle:
        for cell in CELLS:
            with open(os.path.join(ROOT, "circuits", f"{cell}.spice")) as source:
                handle.write(source.read() + "\n")
    return header, netlist


def run(workdir, name, body, header, netlist):
    """Run one deck in workdir and return the figures it printed."""
    path = os.path.join(workdir, f"{name}.sp")
    with open(path, "w") as handle:
        handle.write(f"model extraction: {name}\n.include {header}\n.include {netlist}\n")
        handle.write(body.replace("$ROOT", ROOT))
    if not os.environ.get("SPICE_USERINIT_DIR"):
        kit.spiceinit(workdir)
    result = subprocess.run(["ngspice", "-b", os.path.basename(path)], cwd=workdir,
                            capture_output=True, text=True)
    log = result.stdout + result.stderr
    with open(os.path.join(workdir, f"{name}.log"), "w") as handle:
        handle.write(log)
    if result.returncode != 0 or "Error" in log:
        raise ExtractError(f"{name}: ngspice failed, see {name}.log")
    figures = {}
    for line in result.stdout.splitlines():
        parts = line.split("=")
        if len(parts) == 2 and parts[0].strip().startswith("x_"):
            try:
                figures[parts[0].strip()] = float(parts[1])
            except ValueError as error:
                raise ExtractError(f"{name}: unreadable line {line!r}") from error
    return figures


BIAS = """
vdd vdd 0 {vdd}
vcm cm 0 {vdd/2}
ibias vdd ibias dc 10u
xbias vdd 0 ibias vcm ib_ota ib_int ib_inj ib_rep pbs_bias
"""

GAINNET = BIAS + """
.param code=0 inject=0 drive=1
vip srcp 0 dc {vdd/2} ac {drive/2}
vin srcn 0 dc {vdd/2} ac {drive/2} 180
rsp srcp inp 100
rsn srcn inn 100
vsel0 sel0 0 {code == 0 ? vdd : 0}
vsel1 sel1 0 {code == 1 ? vdd : 0}
vsel2 sel2 0 {code == 2 ? vdd : 0}
vsel3 sel3 0 {code == 3 ? vdd : 0}
vsel4 sel4 0 {code == 4 ? vdd : 0}
xgain vdd 0 inp inn vsp vsn fp fn outp outn sel0 sel1 sel2 sel3 sel4 pbs_gainnet
* Test amplifier of the fixture only, so the network is seen alone
eop outp cm vsp vsn 5e5
eon cm outn vsp vsn 5e5
iinjn 0 fn dc 0 ac {inject/2}
iinjp 0 fp dc 0 ac {-inject/2}
.control
set num_threads=1
foreach code 0 1 2 3 4
  alterparam code = $code
  reset
  ac lin 1 10 10
  let g = mag(v(outp) - v(outn))
  echo "x_gain$code = $&g"
  destroy all
end
alterparam code = 0
reset
ac dec 40 1k 1G
let g = mag(v(outp) - v(outn))
let corner = g[0] / sqrt(2)
meas ac x_fcf when g = corner fall=1
alterparam drive = 0
alterparam inject = 1
reset
ac lin 1 10 10
let rt = mag(v(outp) - v(outn))
echo "x_rf = $&rt"
.endc
.end
"""

OTA = BIAS + """
xota vdd 0 ginp ginn outp outn vcm ib_ota cm_ota cm_ota pbs_ota
* DC feedback through 1 Gohm and AC drive through 1 F: the loop is open for AC
rfp outn ginp 1G
rfn outp ginn 1G
cdp ac_p ginp 1
cdn ac_n ginn 1
vap ac_p 0 dc 0 ac 0.5
van ac_n 0 dc 0 ac 0.5 180
clp outp 0 2p
cln outn 0 2p
rlp outp cm 800k
rln outn cm 800k
.control
set num_threads=1
ac dec 40 1 2G
let a = (v(outp) - v(outn)) / (v(ginp) - v(ginn))
let amag = mag(a)
let a0 = amag[0]
echo "x_a0 = $&a0"
meas ac x_gbw when amag = 1 fall=1
let ph = 180 / pi * cph(a)
meas ac x_phase find ph at=x_gbw
let cin = mag(i(vap)) / (2 * pi * frequency * mag(v(ginp)))
meas ac x_cin find cin at=500k
.endc
.end
"""

PSEUDORES = BIAS + """
.param mode=0
vfast fast 0 {mode == 1 ? vdd : 0}
xrep vdd 0 ib_rep fast 0 0 0 vbn vbn vbp pbs_replica
xpr vdd 0 ap bp an bn vbn vbp pbs_pseudores
vap ap 0 {vdd/2 + 1m}
vbp bp 0 {vdd/2}
van an 0 {vdd/2 - 1m}
vbn bn 0 {vdd/2}
.control
set num_threads=1
op
let r = 2m / (i(vbp) - i(vbn))
echo "x_r_slow = $&r"
alterparam mode = 1
reset
op
let r = 2m / (i(vbp) - i(vbn))
echo "x_r_fast = $&r"
.endc
.end
"""

INTEGRATOR = BIAS + """
xint vdd 0 xp xn xp xn outp outn vcm ib_int cm_int cm_int pbs_integrator
* DC path through 1 Gohm keeps the integrator at its operating point
rdp outn xp 1G
rdn outp xn 1G
iip 0 xp dc 0 ac 0.5
iin 0 xn dc 0 ac -0.5
.control
set num_threads=1
ac lin 1 1k 1k
let z = mag(v(outp) - v(outn))
let c = 1 / (2 * pi * 1k * z)
echo "x_c_int = $&c"
.endc
.end
"""

def injector_curve(workdir, header, netlist):
    """I_fn - I_fp against vip - vin, from a DC sweep of the differential input."""
    body = BIAS + """
vcenter center 0 {vdd/2}
vdiff dd 0 0
evp vip center dd 0 0.5
evn vin center dd 0 -0.5
vfp fp 0 {vdd/2}
vfn fn 0 {vdd/2}
xinj vdd 0 vip vin fp fn ib_inj pbs_injector
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
dc vdiff -0.6 0.6 0.005
let into_fp = i(vfp)
let into_fn = i(vfn)
wrdata injector.dat into_fp into_fn
.endc
.end
"""
    run(workdir, "injector", body, header, netlist)
    record = measure.read_wrdata(os.path.join(workdir, "injector.dat"))
    swing = next(iter(record.values()))
    # A voltage source's current is positive into its + node, which is the
    # current that the injector pushes into fp or fn.
    return swing, record["into_fn"] - record["into_fp"]


def parameters(workdir):
    """Every model parameter at the corner, from the block decks."""
    from pbs_model import Parameters

    os.makedirs(workdir, exist_ok=True)
    header, netlist = environment(workdir)
    network = run(workdir, "gainnet", GAINNET, header, netlist)
    ota = run(workdir, "ota", OTA, header, netlist)
    stack = run(workdir, "pseudores", PSEUDORES, header, netlist)
    integrator = run(workdir, "integrator", INTEGRATOR, header, netlist)
    swing, difference = injector_curve(workdir, header, netlist)

    needed = ["x_gain0", "x_gain1", "x_gain2", "x_gain3", "x_gain4", "x_rf", "x_fcf"]
    for name, figures in (("gainnet", network), ("ota", ota), ("pseudores", stack), ("integrator", integrator)):
        for key in figures:
            if not np.isfinite(figures[key]):
                raise ExtractError(f"{name}: {key} is not finite")
    missing = [key for key in needed if key not in network]
    missing += [key for key in ("x_a0", "x_gbw", "x_phase", "x_cin") if key not in ota]
    missing += [key for key in ("x_r_slow", "x_r_fast") if key not in stack]
    missing += [key for key in ("x_c_int",) if key not in integrator]
    if missing:
        raise ExtractError(f"figures missing from the block decks: {missing}")

    rf = network["x_rf"]
    rin = [rf / network[f"x_gain{code}"] for code in range(5)]
    # Injector slope at the current that cancels 40 mV at each code
    slope = np.gradient(difference, swing)
    gm = []
    for code in range(5):
        needed_current = INPUT_DC / rin[code]
        if needed_current > np.max(np.abs(difference)):
            raise ExtractError(f"injector cannot carry {needed_current:.3g} A at code {code}")
        point = measure.crossing(swing, difference, needed_current)
        gm.append(float(np.interp(point, swing, slope)))
    # Phase at GBW is -90 - atan(GBW / p2) once the first pole is far below
    excess = min(max(-ota["x_phase"] - 90.0, 0.1), 89.9)
    second_pole = ota["x_gbw"] / np.tan(np.radians(excess))
    return Parameters(
        rin=rin,
        rf=rf,
        cf=1 / (2 * np.pi * rf * network["x_fcf"]),
        c_vg=ota["x_cin"],
        ota_gain=ota["x_a0"],
        ota_gbw=ota["x_gbw"],
        ota_p2=float(second_pole),
        r_slow=stack["x_r_slow"],
        r_fast=stack["x_r_fast"],
        c_int=integrator["x_c_int"],
        gm=gm,
        notes=dict(ota_phase_at_gbw=ota["x_phase"]),
    )
