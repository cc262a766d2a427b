#!/usr/bin/env python3
"""Draws the datasheet's plots from the last `make check` run and from the model."""

import os
import pathlib
import re
import subprocess
import sys
import tempfile

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import measure  # noqa: E402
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
        sweep = [run for run in log.runs if run.code == log.chosen and run.celsius in trim.SWEEP]
        sweep = sweep[-len(trim.SWEEP):]
        if [run.celsius for run in sweep] != list(trim.SWEEP):
            raise measure.MeasureError(f"{corner}: the trim log has no full sweep at the chosen code")
        plt.plot(
            [run.celsius for run in sweep],
            [run.vref1 * 1e3 for run in sweep],
            marker="o",
            markersize=3,
            label=f"{corner}, code {log.chosen:03b}",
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


def model_codes():
    build = pathlib.Path(tempfile.mkdtemp(prefix="bgr_model_"))
    program = build / "run_bgr_model.vvp"
    subprocess.run(
        [
            "iverilog", "-g2012", f'-DBGR_PARAMS="{ROOT / "model" / "bgr_params_tt.svh"}"', "-o", str(program),
            str(ROOT / "model" / "bgr_model.sv"), str(ROOT / "model" / "run_bgr_model.sv"),
        ],
        check=True,
    )
    figure()
    for code in range(8):
        arguments = ["+vdd=3.6", f"+code={code}", f"+count={len(MODEL_CELSIUS)}"]
        arguments += [f"+celsius{index}={celsius}" for index, celsius in enumerate(MODEL_CELSIUS)]
        output = subprocess.run(["vvp", "-n", str(program), *arguments], capture_output=True, text=True, check=True).stdout
        values = [float(match) for match in re.findall(r"^model: celsius=\S+ vref1=(\S+)", output, re.M)]
        if len(values) != len(MODEL_CELSIUS):
            raise measure.MeasureError(f"the model printed {len(values)} values for code {code:03b}")
        plt.plot(MODEL_CELSIUS, [value * 1e3 for value in values], label=f"{code:03b}")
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
    model_codes()
    layout()
