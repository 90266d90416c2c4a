"""records.py: the model's long records at each corner, written to doc/records.md.

    python3 model/records.py FIT_DIR [TRANSISTOR_LOG]

FIT_DIR holds a model bench run (signoff sim ... model --out FIT_DIR), one folder per corner with its
params.svh. TRANSISTOR_LOG, the run.log of a linearity run at tt, gives the transistors' step means for
the comparison at 0.63 uA. Every record is run in Icarus; a corner that fails is written down as failed
and makes the script exit non-zero.
"""
import concurrent.futures
import glob
import math
import os
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
LIMITS = {"lin_err_db": 1.0, "lin30_err_db": 1.0, "ramp_err_db": 1.0, "settle_ns": 1000.0}
STEP_AMPS = [0.0, 0.63, 1.1, 2.0, 3.6, 6.3, 10.0, 20.0]
WHAT_IF_LAGS = [0.0, 400.0]   # ns: the tt records again with no hand-over lag and with a longer one


class RecordError(Exception):
    pass


def gain_errors_db(amps, means):
    """20 log10(gain(A) / gain(10 uA)) at each amplitude A > 0, gain(A) = (mean(A) - mean(0)) / A, as a
    dict A -> dB."""
    if 0.0 not in amps or 10.0 not in amps or len(amps) != len(means):
        raise RecordError("linearity: the record needs amplitudes 0 and 10 uA")
    m0 = means[amps.index(0.0)]
    ref = (means[amps.index(10.0)] - m0) / 10.0
    errors = {}
    for a, m in zip(amps, means):
        if a > 0:
            gain = (m - m0) / a
            if gain <= 0 or ref <= 0:
                raise RecordError(f"linearity: no gain at {a} uA")
            errors[a] = 20 * math.log10(gain / ref)
    return errors


def lin_errors(amps, means, lowest):
    """Worst |gain error| in dB against 10 uA over lowest <= A <= 20."""
    return max([abs(e) for a, e in gain_errors_db(amps, means).items() if lowest - 1e-9 <= a <= 20.0 + 1e-9],
               default=0.0)


def settle(times, values, edge_count=2):
    """Worst time after an edge (t = 0 in each edge block) at which the record last lies outside 2% of
    the mean of its last 0.5 us."""
    blocks, current = [], []
    for t, v in zip(times, values):
        if current and t < current[-1][0]:
            blocks.append(current)
            current = []
        current.append((t, v))
    if current:
        blocks.append(current)
    if len(blocks) != edge_count:
        raise RecordError(f"settling: {len(blocks)} edges, {edge_count} expected")
    worst = 0.0
    for block in blocks:
        tail = [v for t, v in block if t >= block[-1][0] - 500.0]
        final = sum(tail) / len(tail)
        out = [t for t, v in block if t > 0 and abs(v - final) > 0.02 * abs(final)]
        worst = max(worst, max(out) if out else 0.0)
    return worst


def parse(path):
    steps, ramp, edge_t, edge_v = {}, [], [], []
    with open(path) as f:
        for line in f:
            fields = line.split()
            if len(fields) != 3 or fields[0] not in ("step", "ramp", "edge"):
                raise RecordError(f"{path}: unreadable line {line.strip()!r}")
            try:
                a, b = float(fields[1]), float(fields[2])
            except ValueError:
                raise RecordError(f"{path}: unreadable line {line.strip()!r}")
            if not (math.isfinite(a) and math.isfinite(b)):
                raise RecordError(f"{path}: a value that is not finite in {line.strip()!r}")
            if fields[0] == "step":
                steps[a] = b
            elif fields[0] == "ramp":
                ramp.append((a, b))
            else:
                edge_t.append(a)
                edge_v.append(b)
    if sorted(steps) != STEP_AMPS or len(ramp) != 200 or not edge_t:
        raise RecordError(f"{path}: incomplete record")
    return steps, ramp, edge_t, edge_v


def run_corner(corner_dir, work, lag_ns=None):
    """The records with a corner's params.svh; lag_ns, where given, replaces the model's hand-over lag."""
    os.makedirs(work, exist_ok=True)
    if lag_ns is not None:
        with open(os.path.join(corner_dir, "params.svh")) as f:
            text = f.read()
        if "`define KPM_PARAMS #(" not in text:
            raise RecordError(f"{corner_dir}/params.svh: no KPM_PARAMS")
        with open(os.path.join(work, "params.svh"), "w") as f:
            f.write(text.replace("`define KPM_PARAMS #(", f"`define KPM_PARAMS #(.LAG_NS({lag_ns:g}), "))
        corner_dir = work
    vvp = os.path.join(work, "tb_records.vvp")
    out = os.path.join(work, "records.txt")
    for command in (["iverilog", "-g2012", "-I", corner_dir, "-o", vvp,
                     os.path.join(ROOT, "model", "kokphasemax.sv"), os.path.join(ROOT, "model", "tb_records.sv")],
                    ["vvp", "-n", vvp, f"+out={out}"]):
        result = subprocess.run(command, capture_output=True, text=True, timeout=3600)
        if result.returncode != 0 or "ERROR" in result.stdout:
            raise RecordError(f"{command[0]}: exit {result.returncode}: {(result.stderr or result.stdout)[-300:]}")
    steps, ramp, edge_t, edge_v = parse(out)
    means = [steps[a] for a in STEP_AMPS]
    # the ramp against its own point nearest 10 uA, with the step record's zero-tone mean as pedestal
    m0 = steps[0.0]
    ref_a, ref_m = min(ramp, key=lambda r: abs(r[0] - 10.0))
    ref = (ref_m - m0) / ref_a
    ramp_err = max(abs(20 * math.log10(((m - m0) / a) / ref)) for a, m in ramp if 2.0 <= a <= 20.0)
    return {
        "lin_err_db": lin_errors(STEP_AMPS, means, 2.0),
        "lin30_err_db": lin_errors(STEP_AMPS, means, 0.63),
        "ramp_err_db": ramp_err,
        "settle_ns": settle(edge_t, edge_v),
        "means": means,
    }


def transistor_means(run_log):
    """The linearity bench's eight step means (lin_m, V at OUT) from the run.log of one corner."""
    try:
        with open(run_log) as f:
            values = [float(l.split("=")[1].split()[0]) for l in f if l.startswith("lin_m ")]
    except (OSError, ValueError, IndexError) as e:
        raise RecordError(f"{run_log}: {e}")
    if len(values) != 8:
        raise RecordError(f"{run_log}: {len(values)} step means, 8 expected")
    return values


def main(argv):
    if len(argv) < 2:
        print(__doc__)
        return 2
    fit_dir = argv[1]
    corners = sorted(glob.glob(os.path.join(fit_dir, "spec", "model", "*", "params.svh")))
    if not corners:
        print(f"records: no params.svh under {fit_dir}/spec/model")
        return 1
    results, failed = {}, []
    params = {}
    jobs = {}
    # one Icarus run a corner, side by side
    with concurrent.futures.ThreadPoolExecutor(max_workers=len(corners) + len(WHAT_IF_LAGS)) as pool:
        for path in corners:
            corner = os.path.basename(os.path.dirname(path))
            with open(path) as f:
                params[corner] = [l.strip() for l in f if l.startswith("`define")]
            jobs[corner] = pool.submit(run_corner, os.path.dirname(path), os.path.join(ROOT, "build", "records", corner))
            if corner == "tt":
                for lag in WHAT_IF_LAGS:
                    jobs[f"tt, LAG_NS {lag:g}"] = pool.submit(run_corner, os.path.dirname(path),
                                                           os.path.join(ROOT, "build", "records", f"tt_lag{lag:g}"), lag)
        for corner, job in jobs.items():
            try:
                results[corner] = job.result()
            except (RecordError, OSError, subprocess.TimeoutExpired) as e:
                failed.append((corner, str(e)))
    tr = None
    if len(argv) > 2:
        try:
            tr = transistor_means(argv[2])
        except RecordError as e:
            failed.append(("transistors", str(e)))

    lines = ["# Long records of the model", "",
             "Written by `make records`, not by hand: its steps are the model bench and the linearity bench at tt,",
             "ss_cold and ff_hot (`signoff sim`, folders under build/runs), then",
             f"`python3 model/records.py {' '.join(argv[1:])}`. The model is model/kokphasemax.sv with each corner's",
             "parameters as the model bench fitted them; every figure below is the model's.", "",
             "Records: tone amplitudes 0, 0.63, 1.1, 2, 3.6, 6.3, 10 and 20 uA at 100 kHz, each settled 10 us and",
             "averaged over 4 whole periods (lin_err_db over 2 to 20 uA, lin30_err_db over 0.63 to 20 uA, both",
             "against the gain at 10 uA, pedestal subtracted, as the linearity bench does); a 0 to 20 uA ramp over",
             "2 ms averaged per period (ramp_err_db, 2 to 20 uA); I steps 2 -> 20 -> 2 uA with Q = 0 (settle_ns, 2%",
             "band, worst edge). A figure over its limit is marked MISSED.", "",
             "| corner | lin_err_db (<= 1) | lin30_err_db (stretch, <= 1) | ramp_err_db (<= 1) | settle_ns (<= 1000) |",
             "|---|---|---|---|---|"]
    for corner, r in sorted(results.items()):
        cells = []
        for key in ("lin_err_db", "lin30_err_db", "ramp_err_db", "settle_ns"):
            mark = "" if r[key] <= LIMITS[key] else " MISSED"
            cells.append(f"{r[key]:.3g}{mark}")
        lines.append(f"| {corner} | " + " | ".join(cells) + " |")
    for corner, error in failed:
        lines.append(f"| {corner} | failed: {error} | | | |")
    lines += ["", "Step means of i_out (uA) at each amplitude:", "",
              "| corner | " + " | ".join(f"{a:g}" for a in STEP_AMPS) + " |",
              "|---|" + "---|" * len(STEP_AMPS)]
    for corner, r in sorted(results.items()):
        lines.append(f"| {corner} | " + " | ".join(f"{m:.4g}" for m in r["means"]) + " |")
    low_gain_db = {}
    if tr and "tt" in results:
        try:
            low_gain_db = {key: gain_errors_db(STEP_AMPS, means)[0.63]
                           for key, means in [("transistors", tr)] + [(k, r["means"]) for k, r in results.items()]}
        except RecordError as e:
            failed.append(("transistors", str(e)))
    if low_gain_db:
        lines += ["", "## The 30 dB stretch row at 0.63 uA, tt", "",
                  "Gain at 0.63 uA over the gain at 10 uA, the figure that sets linearity_30db:", "",
                  "| source | dB |", "|---|---|",
                  f"| transistors, linearity bench ({argv[2]}) | {low_gain_db['transistors']:.3f} |",
                  f"| model, fitted parameters, LAG_NS at its default | {low_gain_db['tt']:.3f} |"]
        for lag in WHAT_IF_LAGS:
            key = f"tt, LAG_NS {lag:g}"
            if key in low_gain_db:
                lines.append(f"| model, LAG_NS = {lag:g} ns | {low_gain_db[key]:.3f} |")
        gap = 1 - 10 ** ((low_gain_db["transistors"] - low_gain_db["tt"]) / 20)
        deficit_ua = gap * 0.63
        charge_pc = deficit_ua * 10.0 / 8   # uA times the 10 us period, over eight hand-overs a period
        lines += ["", "The model's static part (gains, offsets, the 1 uA standing currents, the pedestal) is fitted",
                  "to the transistors' DC sweeps within agree_ua, so what the model misses at 0.63 uA is dynamic.",
                  f"The transistors lose {100 * gap:.1f}% of the 0.63 uA tone more than the model, {deficit_ua:.3f} uA of mean",
                  f"output, which is {charge_pc:.3f} pC at each of the eight hand-overs of a tone period. The rows with",
                  "LAG_NS changed show that a lag taken alone hardly moves the figure, because the input that",
                  "still holds node A is then close to the new winner. The loss fits a fixed charge per hand-over",
                  "instead, whose share grows as the tone shrinks. One attempt on the transistors, the loser clamps",
                  "at twice their width so that a new winner climbs less, did not help (doc/design-notes.md, 30 dB",
                  "linearity). The model leaves the charge out, so its lin30_err_db is optimistic, and the row stays",
                  "a stretch row, missed on the transistors."]
    lines += ["", "## Parameter sets", ""]
    for corner in sorted(params):
        lines += [f"{corner}:", "", "```"] + params[corner] + ["```", ""]
    with open(os.path.join(ROOT, "doc", "records.md"), "w") as f:
        f.write("\n".join(lines).rstrip() + "\n")
    for corner, error in failed:
        print(f"records: {corner} failed: {error}")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
