"""figures.py: the datasheet's plots, from the run folders of a signoff run.

    python3 doc/figures.py RUNS

RUNS holds one `signoff sim --out RUNS/BENCH` folder a bench (make datasheet). Reads the model bench's
sweeps (model: CORNER/*.txt), the tone bench's OUT record (tone: tt/tone_out.txt), the linearity bench's
step means (linearity: CORNER/run.log) and the bandwidth bench's response (bandwidth:
CORNER/bw_response.txt), and writes doc/fig_*.png. A missing or unreadable file fails.
"""
import os
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, "..", "model"))
import fit  # noqa: E402
import records  # noqa: E402
from bench import GM0  # noqa: E402

CORNERS = ["tt", "ss_cold", "ff_hot"]


def folder(run, bench, corner):
    return os.path.join(run, bench, "spec", bench, corner)


def figure():
    fig, ax = plt.subplots(figsize=(5.0, 3.2), dpi=100)
    ax.grid(True, alpha=0.3)
    return fig, ax


def save(fig, name):
    fig.tight_layout()
    fig.savefig(os.path.join(HERE, name))
    plt.close(fig)
    print(f"wrote doc/{name}")


# The model bench's ramps record the I and Q pin voltages; its drive puts A / GM0 volts across a pin pair
# for an amplitude of A uA, so the amplitude is read back from them.
def amplitude(d):
    return [GM0 * (vi ** 2 + vq ** 2) ** 0.5 * (1 if vi >= 0 else -1) for vi, vq in zip(d["v_i"], d["v_q"])]


def static(run):
    fig, ax = figure()
    for corner in CORNERS:
        d = fit.read_columns(os.path.join(folder(run, "model", corner), "fit_0.txt"), ["v_i", "v_q", "i_out"])
        ax.plot(amplitude(d), d["i_out"], label=corner)
    ax.set_xlabel("I amplitude, Q = 0 (uA at the core inputs)")
    ax.set_ylabel("i_out into R_L (uA)")
    ax.set_title("Static transfer, chain (extracted core)")
    ax.legend()
    save(fig, "fig_static.png")


def model(run):
    fig, ax = figure()
    tt = folder(run, "model", "tt")
    m = fit.read_columns(os.path.join(tt, "model_sweep.txt"), ["i_out"])["i_out"]
    start = 0
    for phase in ["11.25", "22.5", "33.75"]:
        d = fit.read_columns(os.path.join(tt, f"sweep_{phase}.txt"), ["v_i", "v_q", "i_out"])
        n = len(d["i_out"])
        line = ax.plot(amplitude(d), d["i_out"], label=f"transistors, {phase} deg")[0]
        ax.plot(amplitude(d), m[start:start + n], "o", color=line.get_color(), markersize=3)
        start += n
    ax.set_xlabel("tone amplitude at DC (uA)")
    ax.set_ylabel("i_out (uA)")
    ax.set_title("Model (dots) against transistors, tt")
    ax.legend()
    save(fig, "fig_model.png")


def tone(run):
    d = fit.read_columns(os.path.join(folder(run, "tone", "tt"), "tone_out.txt"), ["time", "v(out)"])
    fig, ax = figure()
    ax.plot([t * 1e6 for t in d["time"]], d["v(out)"])
    ax.set_xlabel("time (us); 20 uA tone from 10 us")
    ax.set_ylabel("OUT (V)")
    ax.set_title("Envelope of a 100 kHz I/Q tone, tt")
    save(fig, "fig_tone.png")


def linearity(run):
    fig, ax = figure()
    for corner in CORNERS:
        means = records.transistor_means(os.path.join(folder(run, "linearity", corner), "run.log"))
        errors = records.gain_errors_db(records.STEP_AMPS, means)
        ax.semilogx(list(errors), list(errors.values()), "o-", label=corner)
    ax.axhspan(-1, 1, alpha=0.1)
    ax.set_xlabel("tone amplitude (uA)")
    ax.set_ylabel("gain error against 10 uA (dB)")
    ax.set_title("Envelope linearity")
    ax.legend()
    save(fig, "fig_linearity.png")


def bandwidth(run):
    fig, ax = figure()
    for corner in CORNERS:
        d = fit.read_columns(os.path.join(folder(run, "bandwidth", corner), "bw_response.txt"), ["frequency", "bw_db"])
        ax.semilogx([f / 1e6 for f in d["frequency"]], d["bw_db"], label=corner)
    ax.set_xlabel("frequency (MHz)")
    ax.set_ylabel("core output / input current (dB)")
    ax.set_title("Max-path response, 10 uA (extracted core)")
    ax.legend()
    save(fig, "fig_bandwidth.png")


def main(argv):
    if len(argv) != 2:
        print(__doc__)
        return 2
    try:
        for plot in (static, model, tone, linearity, bandwidth):
            plot(argv[1])
    except (fit.FitError, records.RecordError, OSError, ValueError) as e:
        print(f"figures: {e}")
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
