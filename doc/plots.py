#!/usr/bin/env python3
"""Draws the datasheet's plots from the last `make check` run and from the model."""

import os
import pathlib
import sys
import tempfile

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "model"))
import characterise  # noqa: E402
import measure  # noqa: E402
import smallsignal  # noqa: E402
import trim  # noqa: E402

RUN = ROOT / "build" / "signoff" / "bgr" / "spec"
CORNERS = ["tt_3v6_27c", "ss_2v8_0c", "ff_4v5_70c"]
SIZE = (5.0, 3.4)
MODEL_CELSIUS = list(range(0, 71, 5))


def figure():
    plt.figure(figsize=SIZE, dpi=100)


def save(name, note):
    plt.figtext(0.99, 0.01, f"drawn by doc/plots.py: {note}", ha="right", va="bottom", fontsize=6, color="0.4")
    plt.tight_layout(rect=(0, 0.03, 1, 1))
    plt.savefig(ROOT / "doc" / name, metadata={"Software": "doc/plots.py"})
    plt.close()


def trimmed_temperature():
    figure()
    for corner in CORNERS:
        log = trim.parse_log((RUN / "trim" / corner / "trim.log").read_text())
        code = log.chosen.get("none")
        sweep = [run for run in log.runs if run.code == code and run.celsius in trim.SWEEP]
        if code is None or [run.celsius for run in sweep] != list(trim.SWEEP):
            raise measure.MeasureError(f"{corner}: the trim log has no full sweep at the chosen code")
        plt.plot(
            [run.celsius for run in sweep],
            [run.vref1 * 1e3 for run in sweep],
            marker="o",
            markersize=3,
            label=f"{corner}, code {code:03b}",
        )
    plt.xlabel("temperature (C)")
    plt.ylabel("VREF1 (mV)")
    plt.title("VREF1 after trim")
    plt.grid(alpha=0.3)
    plt.legend(fontsize=7)
    save("vref1_trimmed.png", "trim bench, core extracted, last make check")


def startup():
    figure()
    corner = "ss_2v8_0c"
    for ramp in ("10u", "1m"):
        folder = RUN / "startup" / f"{corner}_ramp_{ramp}_vdd_2.8"
        columns = measure.read_wrdata(folder / "startup.txt", ["v(vref1)"])
        plt.plot([t * 1e3 for t in columns["time"]], columns["v(vref1)"], label=f"{ramp}s ramp to 2.8 V")
    plt.axhspan(1.12, 1.30, color="0.9", zorder=0)
    plt.xlim(0, 6)
    plt.xlabel("time from the start of the ramp (ms)")
    plt.ylabel("VREF1 (V)")
    plt.title(f"start-up at {corner}")
    plt.grid(alpha=0.3)
    plt.legend(fontsize=7)
    save("startup.png", "startup bench, core extracted, last make check")


def psrr_sweep():
    figure()
    for index, corner in enumerate(CORNERS):
        rows = smallsignal.read_psrr(ROOT / "build" / "psrr_sweep" / corner / "spec" / "psrr_ac" / corner / "psrr_ac.txt")
        frequencies = [row[0] for row in rows]
        line, = plt.semilogx(frequencies, [smallsignal.rejection_db(row[1]) for row in rows], label=f"VREF1, {corner}")
        plt.semilogx(frequencies, [smallsignal.rejection_db(row[2]) for row in rows], color=line.get_color(),
                     linestyle=":", label=f"VQ, {corner}")
    plt.axhline(40, color="0.5", linestyle="--", linewidth=0.8)
    plt.xlabel("ripple frequency (Hz)")
    plt.ylabel("rejection of supply ripple (dB)")
    plt.title("supply rejection at the running operating point")
    plt.grid(alpha=0.3, which="both")
    plt.legend(fontsize=6, ncol=2)
    save("psrr.png", "make psrr-sweep, .ac, core extracted")


def model_codes():
    build = pathlib.Path(tempfile.mkdtemp(prefix="bgr_model_"))
    parameters = ROOT / "model" / "bgr_params_tt.svh"
    figure()
    for code in range(8):
        points = [(3.6, code, celsius, 0.0) for celsius in MODEL_CELSIUS]
        values = characterise.run_model(build, parameters, points)
        plt.plot(MODEL_CELSIUS, [vref1 * 1e3 for vref1, _, _ in values], label=f"{code:03b}")
    plt.xlabel("temperature (C)")
    plt.ylabel("VREF1 (mV)")
    plt.title("VREF1 for each trim code, tt_3v6_27c")
    plt.grid(alpha=0.3)
    plt.legend(fontsize=6, title="code", title_fontsize=7, loc="center left", bbox_to_anchor=(1.01, 0.5))
    save("vref1_codes.png", "model, parameters of tt_3v6_27c")


def layout():
    import klayout.lay as lay

    view = lay.LayoutView()
    view.load_layout(str(ROOT / "build" / "gds" / "bgr_core.gds"))
    view.load_layer_props(os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A", "libs.tech", "klayout", "tech", "sky130A.lyp"))
    view.max_hier()
    view.zoom_fit()
    view.save_image(str(ROOT / "doc" / "layout.png"), 700, 670)


if __name__ == "__main__":
    trimmed_temperature()
    startup()
    psrr_sweep()
    model_codes()
    layout()
