"""bench.py: the model bench. At this corner it simulates the chain's blocks with ammeters between them,
fits the model's parameters to each block, replays the static sweep in the model (Icarus) and prints how
far the model is from the transistors (agree_ua) and every fitted parameter. With the argument mirror it
fits only the out mirror's gain and pedestal, from the out mirror alone. Run by signoff as a command
bench: $SIGNOFF_HEADER and $SIGNOFF_NETLIST are included by its decks, which run in $SIGNOFF_DIR.
Exits non-zero when a simulation, a fit or the model run fails.
"""
import math
import os
import subprocess
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import fit  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
GM0 = 84.45   # uA/V: the drive's scale, amplitude A uA -> A / GM0 volts across a pin pair
# the blocks' fits: I alone, Q alone, and the two diagonals, so that each input wins in one of them
FIT_PHASES = [0.0, 45.0, 90.0, 135.0]
# the static sweep, between the fit's phases: each of three places in an octant, in two of its copies
SWEEP_PHASES = [11.25, 22.5, 33.75, 123.75, 202.5, 281.25]
FIT_AMPS = "-25 25 2"         # uA, first, last and step of the slow ramps
SWEEP_AMPS = "0 20 2"
# The kit runs ngspice in HSPICE compatibility mode, where each point of a dc sweep starts cold and needs
# gmin stepping on the extracted core, so each sweep is a transient ramp with a corner on every point,
# each point held DWELL seconds and read at its corner.
DWELL = 125e-6

DECK = """* model bench: the chain's blocks, ammeters at the core's inputs and at node A
.include {header}
.include {netlist}
.param cm=1.4 phi=0
VDD vdd 0 {{vdd}}
IREF vdd iref 10u
VPD pd 0 0
XBIAS vdd 0 iref pd pb nc pc vc1 vb1 kpm_bias
XGMI vdd 0 vip vin iref pb nc pc pd gnpi gnmi gppi gpmi kpm_gm
XGMQ vdd 0 vqp vqn iref pb nc pc pd gnpq gnmq gppq gpmq kpm_gm
XCOMB vdd 0 gnpi gnmi gppi gpmi gnpq gnmq gppq gpmq nc pb pd c0 c1 c2 c3 c4 c5 c6 c7 kpm_combiner
VA0 c0 in0 0
VA1 c1 in1 0
VA2 c2 in2 0
VA3 c3 in3 0
VA4 c4 in4 0
VA5 c5 in5 0
VA6 c6 in6 0
VA7 c7 in7 0
XCORE vdd 0 in0 in1 in2 in3 in4 in5 in6 in7 vb1 vc1 iref ac kpm_maxcore
VAA am ac 0
XOUT vdd 0 am iref pd out kpm_outmirror
CL out 0 1p
.save all
.save @m.xgmi.xm8.msky130_fd_pr__nfet_01v8[id] @m.xgmi.xm10.msky130_fd_pr__nfet_01v8[id]
.save @m.xgmq.xm8.msky130_fd_pr__nfet_01v8[id] @m.xgmq.xm10.msky130_fd_pr__nfet_01v8[id]
.save @r.xout.xrl.rbody[i]

* drive: amplitude v(amp) uA (1 V = 1 uA) at phase phi, over the drive's scale gm0 in uA/V, each pin
* through 1 kohm; AC on the amplitude
VAMP amp 0 DC 0 AC 1 PWL(0 0 1 0)
BIP sip 0 V = cm + 0.5 * v(amp) * cos(phi * pi / 180) / {gm0}
BIN sin 0 V = cm - 0.5 * v(amp) * cos(phi * pi / 180) / {gm0}
BQP sqp 0 V = cm + 0.5 * v(amp) * sin(phi * pi / 180) / {gm0}
BQN sqn 0 V = cm - 0.5 * v(amp) * sin(phi * pi / 180) / {gm0}
RIP sip vip 1k
RIN sin vin 1k
RQP sqp vqp 1k
RQN sqn vqn 1k

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
{runs}
.endc
.end
"""

RUN = """alterparam phi = {phi}
reset
let ramp_index = vector(2 * {count})
let ramp_point = floor(ramp_index / 2)
let ramp_is_value = ramp_index - 2 * ramp_point
let ramp_pwl = (1 - ramp_is_value) * ramp_point * {dwell} + ramp_is_value * ({start} + {step} * ramp_point)
alter vamp pwl = ramp_pwl
tran {dwell} {stop}
let v_i = v(vip) - v(vin)
let v_q = v(vqp) - v(vqn)
let x_i = (@m.xgmi.xm8.msky130_fd_pr__nfet_01v8[id] - @m.xgmi.xm10.msky130_fd_pr__nfet_01v8[id]) * 1e6
let x_q = (@m.xgmq.xm8.msky130_fd_pr__nfet_01v8[id] - @m.xgmq.xm10.msky130_fd_pr__nfet_01v8[id]) * 1e6
let in_0 = i(va0) * 1e6
let in_1 = i(va1) * 1e6
let in_2 = i(va2) * 1e6
let in_3 = i(va3) * 1e6
let in_4 = i(va4) * 1e6
let in_5 = i(va5) * 1e6
let in_6 = i(va6) * 1e6
let in_7 = i(va7) * 1e6
let i_a = i(vaa) * 1e6
let i_out = @r.xout.xrl.rbody[i] * 1e6
let v_out = v(out)
linearize v_i v_q x_i x_q in_0 in_1 in_2 in_3 in_4 in_5 in_6 in_7 i_a i_out v_out
wrdata {path} v_i v_q x_i x_q in_0 in_1 in_2 in_3 in_4 in_5 in_6 in_7 i_a i_out v_out
"""

AC = """alterparam phi = 0
reset
alter vamp dc = 10
ac dec 40 100k 1g
let h = mag(v(out))
let f = real(frequency)
wrdata {path} f h
"""

MIRROR_DECK = """* model bench, out mirror alone: node A sunk by a cascoded NMOS copy, as the core's Mc does
.include {header}
.include {netlist}
VDD vdd 0 {{vdd}}
IREF vdd iref 10u
VPD pd 0 0
XBIAS vdd 0 iref pd pb nc pc vc1 vb1 kpm_bias
ISET vdd nset 10u
XS1 nsb nset 0 0 sky130_fd_pr__nfet_01v8 W=24 L=0.5 nf=8 ad=3.48 as=4.35 pd=26.32 ps=32.9
XS2 nset vc1 nsb 0 sky130_fd_pr__nfet_01v8 W=24 L=0.5 nf=8 ad=3.48 as=4.35 pd=26.32 ps=32.9
XS3 nsc nset 0 0 sky130_fd_pr__nfet_01v8 W=24 L=0.5 nf=8 ad=3.48 as=4.35 pd=26.32 ps=32.9
XS4 ac vc1 nsc 0 sky130_fd_pr__nfet_01v8 W=24 L=0.5 nf=8 ad=3.48 as=4.35 pd=26.32 ps=32.9
VAA am ac 0
XOUT vdd 0 am iref pd out kpm_outmirror
CL out 0 1p
.save i(vaa) @r.xout.xrl.rbody[i]

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
dc iset {amps}
let i_a = i(vaa) * 1e6
let i_out = @r.xout.xrl.rbody[i] * 1e6
wrdata {path} i_a i_out
.endc
.end
"""
MIRROR_AMPS = "1u 25u 1u"

COLUMNS = ["v_i", "v_q", "x_i", "x_q"] + [f"in_{k}" for k in range(8)] + ["i_a", "i_out", "v_out"]


def run_deck(work, name, deck):
    """Runs one deck in work; raises FitError when ngspice fails or reports an error."""
    deck_path = os.path.join(work, f"{name}.sp")
    with open(deck_path, "w") as f:
        f.write(deck)
    log_path = os.path.join(work, f"{name}.log")
    with open(log_path, "w") as log:
        status = subprocess.run(["ngspice", "-b", deck_path], stdout=log, stderr=subprocess.STDOUT,
                                cwd=work, timeout=1800).returncode
    with open(log_path) as log:
        errors = [l.strip() for l in log if "Error" in l or "error:" in l]
    if status != 0 or errors:
        raise fit.FitError(f"ngspice: exit {status}; {errors[:3]} (see {log_path})")


def ramp(phi, amps, path):
    """One phase's run: the amplitude ramped through the points of amps, "first last step"."""
    first, last, step = (float(a) for a in amps.split())
    count = int(round((last - first) / step)) + 1
    return RUN.format(phi=phi, start=f"{first:g}", step=f"{step:g}", count=count, dwell=f"{DWELL:g}",
                      stop=f"{DWELL * (count - 1):g}", path=path)


def simulate(work):
    """The block simulations of this corner; returns the fit runs, the sweep runs and the AC run."""
    runs = []
    fit_paths, sweep_paths = [], []
    for phi in FIT_PHASES:
        path = os.path.join(work, f"fit_{phi:g}.txt")
        runs.append(ramp(phi, FIT_AMPS, path))
        fit_paths.append(path)
    for phi in SWEEP_PHASES:
        path = os.path.join(work, f"sweep_{phi:g}.txt")
        runs.append(ramp(phi, SWEEP_AMPS, path))
        sweep_paths.append(path)
    ac_path = os.path.join(work, "ac.txt")
    runs.append(AC.format(path=ac_path))
    deck = DECK.format(header=os.environ["SIGNOFF_HEADER"], netlist=os.environ["SIGNOFF_NETLIST"],
                       gm0=f"{GM0:g}", runs="".join(runs))
    run_deck(work, "model_blocks", deck)
    fits = [fit.read_columns(p, COLUMNS) for p in fit_paths]
    sweeps = [fit.read_columns(p, COLUMNS) for p in sweep_paths]
    ac = fit.read_columns(ac_path, ["f", "h"])
    return fits, sweeps, ac


def parameters(fits, ac):
    """Every block's fit; returns the model's parameters by name."""
    p = {}
    joined = {c: sum((r[c] for r in fits), []) for c in COLUMNS}
    i_alone, q_alone = fits[FIT_PHASES.index(0.0)], fits[FIT_PHASES.index(90.0)]
    p["GM_I"], p["XS_I"] = fit.transconductor(i_alone["v_i"], i_alone["x_i"])
    p["GM_Q"], p["XS_Q"] = fit.transconductor(q_alone["v_q"], q_alone["x_q"])
    # each input's line through the points where its drive is the largest, as only a winner is copied
    drives = [[xi * math.cos(k * math.pi / 4) + xq * math.sin(k * math.pi / 4)
               for xi, xq in zip(joined["x_i"], joined["x_q"])] for k in range(8)]
    top = [max(d[i] for d in drives) for i in range(len(joined["x_i"]))]
    won = [[i for i in range(len(top)) if drives[k][i] >= top[i] - 1e-3] for k in range(8)]
    lines = fit.combiner([[drives[k][i] for i in won[k]] for k in range(8)],
                         [[joined[f"in_{k}"][i] for i in won[k]] for k in range(8)])
    for k, (gain, offset) in enumerate(lines):
        p[f"A{k}"], p[f"O{k}"] = gain, offset
    inputs = [[joined[f"in_{k}"][i] for k in range(8)] for i in range(len(joined["i_a"]))]
    p["W"], p["G_CORE"], p["P_CORE"] = fit.core(inputs, joined["i_a"])
    p["G_MIRROR"], p["P_MIRROR"] = fit.mirror(joined["i_a"], joined["i_out"])
    r_l, _ = fit.line(joined["i_out"], joined["v_out"])
    p["R_L_KOHM"] = r_l * 1e3
    p["POLE_MHZ"] = fit.pole(ac["f"], ac["h"]) / 1e6
    return p


RIPPLE_PHASES = [45.0 * k / 16 for k in range(17)]   # 0 to 45 deg, the model alone, at 20 uA


def replay(p, sweeps, work):
    """The model's static sweep in Icarus at the transistors' own pin voltages, then the model alone at
    zero and at 20 uA over RIPPLE_PHASES; returns i_out at the sweep's points and at the model's own."""
    with open(os.path.join(work, "params.svh"), "w") as f:
        f.write("// written by model/bench.py: this corner's fitted parameters\n")
        f.write("`define KPM_PARAMS #(" + ", ".join(f".{k}({v:.9g})" for k, v in p.items()) + ")\n")
        f.write(f"`define KPM_GM_I {p['GM_I']:.9g}\n")
    points = os.path.join(work, "sweep_points.txt")
    with open(points, "w") as f:
        for run in sweeps:
            for vi, vq in zip(run["v_i"], run["v_q"]):
                f.write(f"{vi:.9e} {vq:.9e}\n")
        own = [(0.0, 0.0)] + [(20.0 / p["GM_I"] * math.cos(math.radians(a)),
                               20.0 / p["GM_Q"] * math.sin(math.radians(a))) for a in RIPPLE_PHASES]
        for vi, vq in own:
            f.write(f"{vi:.9e} {vq:.9e}\n")
    vvp = os.path.join(work, "tb_static.vvp")
    out = os.path.join(work, "model_sweep.txt")
    for command in (["iverilog", "-g2012", "-I", work, "-o", vvp, os.path.join(ROOT, "model", "kokphasemax.sv"),
                     os.path.join(ROOT, "model", "tb_static.sv")],
                    ["vvp", "-n", vvp, f"+sweep={points}", f"+out={out}"]):
        result = subprocess.run(command, capture_output=True, text=True, cwd=work, timeout=600)
        if result.returncode != 0 or "ERROR" in result.stdout:
            raise fit.FitError(f"{command[0]}: exit {result.returncode}: {(result.stderr or result.stdout)[-400:]}")
    model = fit.read_columns(out, ["i_out"])["i_out"]
    count = sum(len(r["v_i"]) for r in sweeps)
    if len(model) != count + len(own):
        raise fit.FitError(f"model sweep: {len(model)} points for {count + len(own)}")
    return model[:count], model[count:]


def main_mirror(work):
    """The out mirror's gain and pedestal alone, the two model parameters its block sets."""
    path = os.path.join(work, "mirror.txt")
    deck = MIRROR_DECK.format(header=os.environ["SIGNOFF_HEADER"], netlist=os.environ["SIGNOFF_NETLIST"],
                              amps=MIRROR_AMPS, path=path)
    try:
        run_deck(work, "model_mirror", deck)
        run = fit.read_columns(path, ["i_a", "i_out"])
        gain, pedestal = fit.mirror(run["i_a"], run["i_out"])
    except (fit.FitError, KeyError, subprocess.TimeoutExpired) as e:
        print(f"model mirror bench failed: {e}")
        return 1
    print(f"mirror_gain = {gain:.6g}")
    print(f"pedestal_ua = {pedestal:.6g}")
    return 0


def main():
    work = os.environ.get("SIGNOFF_DIR", ".")
    if sys.argv[1:] == ["mirror"]:
        return main_mirror(work)
    if sys.argv[1:]:
        print(f"model bench: unknown arguments {sys.argv[1:]}")
        return 2
    try:
        fits, sweeps, ac = simulate(work)
        p = parameters(fits, ac)
        model, own = replay(p, sweeps, work)
        transistors = sum((r["i_out"] for r in sweeps), [])
        agree, where = fit.agreement(model, transistors)
        # the model's static ripple at 20 uA over phase, over its zero-amplitude output (no hand-over lag)
        ripple = fit.ripple(own[1:], own[0])
    except (fit.FitError, KeyError, subprocess.TimeoutExpired) as e:
        print(f"model bench failed: {e}")
        return 1
    n = len(sweeps[0]["i_out"])
    amps = [float(a) for a in SWEEP_AMPS.split()]
    print(f"worst point: phase {SWEEP_PHASES[where // n]:g} deg, amplitude {amps[0] + amps[2] * (where % n):g} uA: "
          f"model {model[where]:.4f} uA, transistors {transistors[where]:.4f} uA")
    print(f"agree_ua = {agree:.6g}")
    names = {"GM_I": "gm_i_uav", "XS_I": "xs_i_ua", "GM_Q": "gm_q_uav", "XS_Q": "xs_q_ua", "W": "corner_ua",
             "G_CORE": "core_gain", "P_CORE": "core_offset_ua", "G_MIRROR": "mirror_gain",
             "P_MIRROR": "pedestal_ua", "R_L_KOHM": "r_l_kohm", "POLE_MHZ": "pole_mhz"}
    for key, value in p.items():
        name = names.get(key) or (f"gain_{key[1]}" if key[0] == "A" else f"offset_{key[1]}_ua")
        print(f"{name} = {value:.6g}")
    print(f"ripple_static_pct = {ripple:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
