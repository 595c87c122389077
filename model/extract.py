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

CELLS = ["pbs_bias", "pbs_ota", "pbs_gainnet", "pbs_replica", "pbs_pseudores", "pbs_integrator", "pbs_injector",
         "pbs_trimdac", "pbs_comp"]
INPUT_DC = 0.04
OFFSET_SAMPLES = 30


class ExtractError(RuntimeError):
    pass


def environment(workdir):
    """Header and netlist: signoff's, or made here for a local run."""
    header = os.environ.get("SIGNOFF_HEADER")
    netlist = os.environ.get("SIGNOFF_NETLIST")
    if header and netlist:
        return header, netlist

    corner = os.environ.get("SIGNOFF_CORNER", "tt")
    workdir = os.path.abspath(workdir)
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
    return read_figures(name, result.stdout)


def read_figures(name, text):
    """The 'x_... = value' lines that a deck echoed."""
    figures = {}
    for line in text.splitlines():
        parts = line.split("=")
        if parts[0].strip().startswith("x_"):
            if len(parts) != 2:
                raise ExtractError(f"{name}: unreadable line {line!r}")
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
vstep1 step1 0 {mode == 2 ? vdd : 0}
vstep2 step2 0 {mode == 3 ? vdd : 0}
vstep3 step3 0 {mode == 4 ? vdd : 0}
xrep vdd 0 ib_rep fast step1 step2 step3 vbn vbn vbp pbs_replica
xpr vdd 0 ap bp an bn vbn vbp pbs_pseudores
vap ap 0 {vdd/2 + 1m}
vbp bp 0 {vdd/2}
van an 0 {vdd/2 - 1m}
vbn bn 0 {vdd/2}
.control
set num_threads=1
foreach mode 0 1 2 3 4
  alterparam mode = $mode
  reset
  op
  let r = 2m / (i(vbp) - i(vbn))
  echo "x_r_mode$mode = $&r"
end
.endc
.end
"""

INTEGRATOR = BIAS + """
xint vdd 0 xp xn xp xn outp outn vcm ib_int cm_int cm_int 0 pbs_integrator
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

INTEGRATOR_GAIN = BIAS + """
xint vdd 0 vcm vcm gp gn outp outn vcm ib_int cm_int cm_int 0 pbs_integrator
* Inductors close unity feedback at DC only, so the outputs keep their own
* operating point while the capacitors carry the differential drive.
lfp outn gp 1e9
lfn outp gn 1e9
vac drive 0 dc 0 ac 1
bdrn driven 0 v = -v(drive)
cdp drive gp 1
cdn driven gn 1
.control
set num_threads=1
ac lin 1 1 1
let a = mag((v(outp) - v(outn)) / (v(gp) - v(gn)))
echo "x_a_int = $&a"
.endc
.end
"""

# Offsets of the three amplifiers in the servo loop, one operating point a
# mismatch sample. Each block has its DC loop of the channel's kind closed in
# its own fixture, so the input difference at the operating point is its
# input-referred offset.
OFFSETS = BIAS + """
xint vdd 0 xp xn xp xn ioutp ioutn vcm ib_int icm icm 0 pbs_integrator
rip ioutn xp 1G
rin ioutp xn 1G
xota vdd 0 ginp ginn ooutp ooutn vcm ib_ota ocm ocm pbs_ota
rop ooutn ginp 1G
ron ooutp ginn 1G
rlp ooutp cm 800k
rln ooutn cm 800k
vjp jp 0 {vdd/2}
vjn jn 0 {vdd/2}
vfp fp 0 {vdd/2}
vfn fn 0 {vdd/2}
xinj vdd 0 jp jn fp fn ib_inj 0 pbs_injector
.control
set num_threads=1
op
let vint = v(xp) - v(xn)
let vota = v(ginp) - v(ginn)
let iinj = i(vfn) - i(vfp)
echo "x_vos_int = $&vint"
echo "x_vos_ota = $&vota"
echo "x_ioff_inj = $&iinj"
.endc
.end
"""

# Replica loop after each mode change: one stack with 10 mV across each side,
# the mode lines switched at 2 us from the operating point of the mode before.
LAG = BIAS + """
.param before=0 after=1
vfast fast 0 pwl(0 {before == 1 ? vdd : 0} 2u {before == 1 ? vdd : 0} 2.002u {after == 1 ? vdd : 0})
vstep1 step1 0 pwl(0 {before == 2 ? vdd : 0} 2u {before == 2 ? vdd : 0} 2.002u {after == 2 ? vdd : 0})
vstep2 step2 0 pwl(0 {before == 3 ? vdd : 0} 2u {before == 3 ? vdd : 0} 2.002u {after == 3 ? vdd : 0})
vstep3 step3 0 pwl(0 {before == 4 ? vdd : 0} 2u {before == 4 ? vdd : 0} 2.002u {after == 4 ? vdd : 0})
xrep vdd 0 ib_rep fast step1 step2 step3 vbn vbn vbp pbs_replica
xpr vdd 0 ap bp an bn vbn vbp pbs_pseudores
vap ap 0 {vdd/2 + 10m}
vbp bp 0 {vdd/2}
van an 0 {vdd/2 - 10m}
vbn bn 0 {vdd/2}
* Gear integration, because the trapezoidal rule rings on the gate charge that
* the stack's current carries while vbn moves.
.option method=gear
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
{transitions}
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
xinj vdd 0 vip vin fp fn ib_inj 0 pbs_injector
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


def replica_lag(workdir, header, netlist, resistance):
    """Time constant of the replica loop on entering each mode.

    Returned in schedule order (fast, exit steps 1 to 3, slow). The stack's
    conductance is exponential in its gate voltage, so the time is taken where
    ln G has covered 1 - 1/e of its way to the new mode's operating point.
    resistance holds the deck modes' resistances (slow, fast, steps 1 to 3).
    """
    transitions = ((0, 1, 400e-6), (1, 2, 400e-6), (2, 3, 400e-6), (3, 4, 400e-6), (4, 0, 1.2e-3))
    lines = []
    for before, after, duration in transitions:
        lines += [f"alterparam before = {before}", f"alterparam after = {after}", "reset",
                  f"tran 0.5u {duration * 1e6:g}u 0 1u",
                  "let g = (i(vbp) - i(vbn)) / 20m",
                  f"wrdata lag{before}{after}.dat g", "destroy all"]
    run(workdir, "lag", LAG.replace("{transitions}", "\n".join(lines)), header, netlist)
    lag = {}
    for before, after, _ in transitions:
        record = measure.read_wrdata(os.path.join(workdir, f"lag{before}{after}.dat"))
        time = next(iter(record.values()))
        conductance = record["g"]
        if conductance[0] <= 0:
            raise ExtractError(f"lag{before}{after}: the stack conducts no current")
        # The switching edge's charge shows as spikes in the stack's current,
        # even of the wrong sign, and leaving fast mode undershoots. The time
        # taken is therefore the last one spent more than 1/e of the way from
        # the new operating point, on either side.
        start = np.log(conductance[0])
        target = np.log(1 / resistance[after])
        kept = (time > 2e-6) & (conductance > 0)
        distance = np.abs(np.log(conductance[kept]) - target) / abs(start - target)
        outside = np.flatnonzero(distance > 1 / np.e)
        if outside.size == 0 or outside[-1] == distance.size - 1:
            raise ExtractError(f"lag{before}{after}: no settling to 1/e of the way within the record")
        index = outside[-1]
        lag[after] = measure.crossing(time[kept][index:index + 2], distance[index:index + 2], 1 / np.e) - 2e-6
    return [lag[1], lag[2], lag[3], lag[4], lag[0]]


def mismatch_header(workdir, header, seed):
    """The corner's header with the kit's mismatch on and a fixed seed."""
    with open(header) as handle:
        text = handle.read()
    if ".param MC_MM_SWITCH=0" not in text or ".option seed=" not in text:
        raise ExtractError(f"{header}: no mismatch switch or seed option to set")
    text = text.replace(".param MC_MM_SWITCH=0", ".param MC_MM_SWITCH=1")
    lines = []
    for line in text.splitlines():
        if line.startswith(".option seed="):
            rest = [part for part in line.split()[1:] if not part.startswith("seed=")]
            line = " ".join([f".option seed={seed}"] + rest)
        lines.append(line)
    path = os.path.join(workdir, f"header_seed{seed}.spice")
    with open(path, "w") as handle:
        handle.write("\n".join(lines) + "\n")
    return path


def offset_samples(workdir, header, netlist, samples=OFFSET_SAMPLES):
    """Offsets of the integrator, OTA and injector over fixed-seed mismatch samples."""
    figures = dict(vos_int=[], vos_ota=[], ioff_inj=[])
    for seed in range(1, samples + 1):
        sample = run(workdir, f"offsets{seed}", OFFSETS, mismatch_header(workdir, header, seed), netlist)
        checked(f"offsets{seed}", sample, [f"x_{name}" for name in figures])
        for name in figures:
            figures[name].append(sample[f"x_{name}"])
    return figures


def injector_point(swing, difference, rin, code):
    """Injector input difference whose current cancels 40 mV through rin."""
    needed_current = INPUT_DC / rin
    if needed_current > np.max(np.abs(difference)):
        raise ExtractError(f"injector cannot carry {needed_current:.3g} A at code {code}")
    return float(measure.crossing(swing, difference, needed_current))


def checked(name, figures, keys):
    """Raise unless every key is in figures and finite."""
    missing = [key for key in keys if key not in figures]
    if missing:
        raise ExtractError(f"{name}: figures missing from the deck: {missing}")
    for key in figures:
        if not np.isfinite(figures[key]):
            raise ExtractError(f"{name}: {key} is not finite")


def parameters(workdir):
    """Every model parameter at the corner, from the block decks."""
    from pbs_model import Parameters

    os.makedirs(workdir, exist_ok=True)
    header, netlist = environment(workdir)
    network = run(workdir, "gainnet", GAINNET, header, netlist)
    ota = run(workdir, "ota", OTA, header, netlist)
    stack = run(workdir, "pseudores", PSEUDORES, header, netlist)
    integrator = run(workdir, "integrator", INTEGRATOR, header, netlist)
    integrator.update(run(workdir, "integrator_gain", INTEGRATOR_GAIN, header, netlist))
    swing, difference = injector_curve(workdir, header, netlist)

    checked("gainnet", network, [f"x_gain{code}" for code in range(5)] + ["x_rf", "x_fcf"])
    checked("ota", ota, ["x_a0", "x_gbw", "x_phase", "x_cin"])
    checked("pseudores", stack, [f"x_r_mode{mode}" for mode in range(5)])
    checked("integrator", integrator, ["x_c_int", "x_a_int"])
    resistance = [stack[f"x_r_mode{mode}"] for mode in range(5)]
    lag = replica_lag(workdir, header, netlist, resistance)

    rf = network["x_rf"]
    rin = [rf / network[f"x_gain{code}"] for code in range(5)]
    # Injector slope at the current that cancels 40 mV at each code
    slope = np.gradient(difference, swing)
    points = [injector_point(swing, difference, rin[code], code) for code in range(5)]
    gm = [float(np.interp(point, swing, slope)) for point in points]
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
        r_slow=resistance[0],
        r_fast=resistance[1],
        c_int=integrator["x_c_int"],
        gm=gm,
        r_steps=resistance[2:],
        lag=lag,
        int_gain=integrator["x_a_int"],
        injector_swing=points,
        notes=dict(ota_phase_at_gbw=ota["x_phase"]),
    )


# NOISE

NOISE_GRID = "dec 20 10 1e6"
NOISE_SPAN = (10.0, 1e6)
NOISE_CODE = 4

# Gain network at code 4 on an ideal amplifier, with about the DC current that
# the injector carries at 40 mV, and a plain 1 Mohm whose noise gives the
# simulator's temperature.
NETWORK_NOISE = """
vdd vdd 0 {vdd}
vcm cm 0 {vdd/2}
vip srcp 0 dc {vdd/2 + 0.02} ac 1
vin srcn 0 dc {vdd/2 - 0.02}
rsp srcp inp 100
rsn srcn inn 100
vsel0 sel0 0 0
vsel1 sel1 0 0
vsel2 sel2 0 0
vsel3 sel3 0 0
vsel4 sel4 0 {vdd}
xgain vdd 0 inp inn vsp vsn fp fn outp outn sel0 sel1 sel2 sel3 sel4 pbs_gainnet
eop outp cm vsp vsn 5e5
eon cm outn vsp vsn 5e5
iop fp 0 dc 2u
ion 0 fn dc 2u
rref tref 0 1meg
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
noise v(outp, outn) vip {grid}
setplot noise1
wrdata noise_network.dat onoise_spectrum
noise v(tref) vip dec 1 1k 10k
setplot noise3
let t = onoise_spectrum[0] * onoise_spectrum[0] / (4 * 1.380649e-23 * 1meg)
echo "x_kelvin = $&t"
.endc
.end
"""

# Open loop as in the OTA deck. The differential drive is vacp against its
# inverted copy, so twice the noise referred to vacp is the differential input
# density. The load resistors are noiseless, so the figure is the OTA's own.
OTA_NOISE = BIAS + """
xota vdd 0 ginp ginn outp outn vcm ib_ota cm_ota cm_ota pbs_ota
rfp outn ginp 1G noisy=0
rfn outp ginn 1G noisy=0
vacp acp 0 dc 0 ac 1
eacn acn 0 acp 0 -1
cdp acp ginp 1
cdn acn ginn 1
clp outp 0 2p
cln outn 0 2p
rlp outp cm 800k noisy=0
rln outn cm 800k noisy=0
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
noise v(outp, outn) vacp {grid}
setplot noise1
let vn = 2 * inoise_spectrum
wrdata noise_ota.dat vn
.endc
.end
"""

# Outputs held at vdd/2, input at the difference that carries the code-4
# offset current. The two current-controlled sources give i(vfn) - i(vfp) as
# a voltage on 1 ohm.
INJECTOR_NOISE = BIAS + """
vcenter center 0 {vdd/2}
vdiff dd 0 dc {swing} ac 1
evp vip center dd 0 0.5
evn vin center dd 0 -0.5
vfp fp 0 {vdd/2}
vfn fn 0 {vdd/2}
xinj vdd 0 vip vin fp fn ib_inj 0 pbs_injector
hfn sense 0 vfn 1
hfp sense difference vfp 1
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
noise v(difference) vdiff {grid}
setplot noise1
wrdata noise_injector.dat onoise_spectrum
.endc
.end
"""

# Both stacks with their ends at vdd/2, slow mode. i(vbp) - i(vbn) is the
# differential short-circuit current into the integrator inputs.
PSEUDORES_NOISE = BIAS + """
xrep vdd 0 ib_rep 0 0 0 0 vbn vbn vbp pbs_replica
xpr vdd 0 ap bp an bn vbn vbp pbs_pseudores
vap ap 0 dc {vdd/2} ac 1
vbp bp 0 {vdd/2}
van an 0 {vdd/2}
vbn bn 0 {vdd/2}
hbp sense 0 vbp 1
hbn sense difference vbn 1
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
noise v(difference) vap {grid}
setplot noise1
wrdata noise_pseudores.dat onoise_spectrum
.endc
.end
"""

# The integrator with its inputs and gates tied as in the channel, DC held
# through 1 Gohm and the drive coupled through 1 F, as in the OTA deck.
INTEGRATOR_NOISE = BIAS + """
xint vdd 0 xp xn xp xn outp outn vcm ib_int cm_int cm_int 0 pbs_integrator
rdp outn xp 1G noisy=0
rdn outp xn 1G noisy=0
vacp acp 0 dc 0 ac 1
eacn acn 0 acp 0 -1
cdp acp xp 1
cdn acn xn 1
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
noise v(outp, outn) vacp {grid}
setplot noise1
let vn = 2 * inoise_spectrum
wrdata noise_integrator.dat vn
.endc
.end
"""


def noise_density(workdir, name, column, span=NOISE_SPAN):
    """Frequency and density columns of one noise deck's wrdata file."""
    path = os.path.join(workdir, f"{name}.dat")
    if not os.path.isfile(path):
        raise ExtractError(f"{name}: no {name}.dat")
    try:
        record = measure.read_wrdata(path)
    except (measure.MeasureError, ValueError, OSError) as error:
        raise ExtractError(f"{name}: {error}") from error
    if column not in record:
        raise ExtractError(f"{name}: no column {column}")
    freq = np.asarray(next(iter(record.values())), dtype=float)
    density = np.asarray(record[column], dtype=float)
    if freq.size < 2 or freq.size != density.size:
        raise ExtractError(f"{name}: {freq.size} frequencies against {density.size} densities")
    if not (np.all(np.isfinite(freq)) and np.all(np.isfinite(density))):
        raise ExtractError(f"{name}: density is not finite")
    if np.any(density <= 0) or np.any(np.diff(freq) <= 0):
        raise ExtractError(f"{name}: density not positive or frequency not increasing")
    if freq[0] > span[0] * 1.001 or freq[-1] < span[1] * 0.999:
        raise ExtractError(f"{name}: covers {freq[0]:g} to {freq[-1]:g} Hz only")
    return freq, density


def noise_parameters(workdir, header, netlist, model_parameters=None):
    """Block noise figures at the corner, on one frequency grid.

    model_parameters, the Parameters at the same corner, give Rin and Rf
    and save the gain network's deck.
    """
    from pbs_model import BOLTZMANN, NoiseParameters

    os.makedirs(workdir, exist_ok=True)
    for name in ("network", "ota", "injector", "pseudores", "integrator"):
        path = os.path.join(workdir, f"noise_{name}.dat")
        if os.path.exists(path):
            os.remove(path)

    # Code 4 input and feedback resistance, and the injector's input difference
    if model_parameters is None:
        network = run(workdir, "noise_gainnet", GAINNET, header, netlist)
        checked("noise_gainnet", network, [f"x_gain{NOISE_CODE}", "x_rf"])
        for key in (f"x_gain{NOISE_CODE}", "x_rf"):
            if network[key] <= 0:
                raise ExtractError(f"noise_gainnet: {key} is not positive")
        rf = network["x_rf"]
        rin = rf / network[f"x_gain{NOISE_CODE}"]
        swing, difference = injector_curve(workdir, header, netlist)
        point = injector_point(swing, difference, rin, NOISE_CODE)
    else:
        rf = model_parameters.rf
        rin = model_parameters.rin[NOISE_CODE]
        if len(model_parameters.injector_swing) != 5:
            raise ExtractError("the injector's input difference at each code is missing")
        point = model_parameters.injector_swing[NOISE_CODE]
    needed_current = INPUT_DC / rin

    resistor = run(workdir, "noise_network", NETWORK_NOISE.replace("{grid}", NOISE_GRID), header, netlist)
    run(workdir, "noise_ota", OTA_NOISE.replace("{grid}", NOISE_GRID), header, netlist)
    run(workdir, "noise_injector", INJECTOR_NOISE.replace("{grid}", NOISE_GRID).replace("{swing}", f"{point:.6g}"),
        header, netlist)
    run(workdir, "noise_pseudores", PSEUDORES_NOISE.replace("{grid}", NOISE_GRID), header, netlist)
    run(workdir, "noise_integrator", INTEGRATOR_NOISE.replace("{grid}", NOISE_GRID), header, netlist)

    kelvin = resistor.get("x_kelvin", float("nan"))
    if not 200.0 < kelvin < 420.0:
        raise ExtractError(f"noise_network: temperature {kelvin:.4g} K missing or out of range")
    freq, network_density = noise_density(workdir, "noise_network", "onoise_spectrum")
    densities = dict(network=network_density)
    for name, column in (("ota", "vn"), ("injector", "onoise_spectrum"),
                         ("pseudores", "onoise_spectrum"), ("integrator", "vn")):
        other, density = noise_density(workdir, f"noise_{name}", column)
        if other.size != freq.size or not np.allclose(other, freq, rtol=1e-6):
            raise ExtractError(f"noise_{name}: frequency grid differs from noise_network")
        densities[name] = density

    # Network against 4kTR of Rin and Rf on both sides, at 1 kHz and 100 Hz
    thermal = np.sqrt(2 * 4 * BOLTZMANN * kelvin * (rf ** 2 / rin + rf))
    measured = np.exp(np.interp(np.log([1e3, 1e2]), np.log(freq), np.log(network_density)))
    notes = dict(injector_swing=float(point), injector_current=float(needed_current),
                 network_ratio_1khz=float(measured[0] / thermal),
                 network_flicker_100hz=float(measured[1] / measured[0]))
    return NoiseParameters(freq=freq.tolist(), temperature=kelvin, ota=densities["ota"].tolist(),
                           injector=densities["injector"].tolist(), pseudores=densities["pseudores"].tolist(),
                           integrator=densities["integrator"].tolist(), network=densities["network"].tolist(),
                           notes=notes)


def channel_bench(workdir, bench, header, netlist):
    """Run benches/<bench>.sp on the given header and netlist in workdir."""
    with open(os.path.join(ROOT, "benches", f"{bench}.sp")) as handle:
        lines = handle.read().splitlines()
    channel = os.path.join(ROOT, "circuits", "pbs_channel.spice")
    body = [lines[0], f".include {header}", f".include {netlist}", f".include {channel}"]
    body += [line.replace("$ROOT", ROOT) for line in lines[1:] if "circuits/pbs_channel.spice" not in line]
    with open(os.path.join(workdir, f"{bench}.sp"), "w") as handle:
        handle.write("\n".join(body) + "\n")
    if not os.environ.get("SPICE_USERINIT_DIR"):
        kit.spiceinit(workdir)
    result = subprocess.run(["ngspice", "-b", f"{bench}.sp"], cwd=workdir, capture_output=True, text=True)
    log = result.stdout + result.stderr
    with open(os.path.join(workdir, f"{bench}.log"), "w") as handle:
        handle.write(log)
    if result.returncode != 0 or "Error" in log:
        raise ExtractError(f"transistor {bench} deck failed, see {bench}.log")


def transistor_noise(workdir, header, netlist):
    """The channel's noise bench on the same header and netlist.

    Returns its frequency grid, output density, gain at 10 kHz and vn_uvrms,
    the output integrated from 100 Hz to 100 kHz over that gain, in uV.
    """
    for name in ("noise.dat", "noise_gain.dat"):
        if os.path.exists(os.path.join(workdir, name)):
            os.remove(os.path.join(workdir, name))
    channel_bench(workdir, "noise", header, netlist)
    freq, density = noise_density(workdir, "noise", "onoise_spectrum", span=(100.0, 100e3))
    try:
        gain = float(measure.read_wrdata(os.path.join(workdir, "noise_gain.dat"))["gain"][0])
        output = measure.integrated_noise(freq, density, 100.0, 100e3)
    except (measure.MeasureError, KeyError, IndexError, OSError) as error:
        raise ExtractError(f"noise: {error}") from error
    if not (np.isfinite(gain) and gain > 0):
        raise ExtractError(f"noise: gain {gain} at 10 kHz")
    return dict(freq=freq, density=density, gain=gain, vn_uvrms=output / gain * 1e6)
