import numpy as np


def _pyplot():
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    return plt


def eye_png(path, t, v, ui, result, title):
    """Folds the waveform over two UI centred on the eye and marks height and width."""
    plt = _pyplot()
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    centre = result.t_start + (result.latency + result.eye_phase) * ui
    fold = np.mod(t - centre + ui, 2 * ui) - ui
    inside = t > result.t_start
    figure, axes = plt.subplots(figsize=(6.4, 4.0), dpi=100)
    order = np.argsort(t[inside])
    x = fold[inside][order] / ui
    y = 1e3 * v[inside][order]
    breaks = np.where(np.diff(x) < 0)[0] + 1
    for segment_x, segment_y in zip(np.split(x, breaks), np.split(y, breaks)):
        axes.plot(segment_x, segment_y, color="tab:blue", linewidth=0.6, alpha=0.5)
    half = 1e3 * result.eye_height / 2
    axes.plot([0, 0], [-half, half], color="tab:red", linewidth=1.5)
    axes.plot([-result.eye_width / 2, result.eye_width / 2], [0, 0], color="tab:red", linewidth=1.5)
    axes.set_xlabel("time (UI)")
    axes.set_ylabel("differential voltage (mV)")
    axes.set_title(title, fontsize=10)
    axes.text(0.02, 0.03, f"height {1e3 * result.eye_height:.1f} mV, width {result.eye_width:.2f} UI",
              transform=axes.transAxes, fontsize=9)
    axes.grid(True, alpha=0.3)
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)


TRACE_CODES = (("cmptrim", "comparator trim", "tab:green"), ("offset", "offset", "tab:blue"),
               ("tap", "tap", "tab:red"))


def training_png(path, steps, title):
    """Codes the logic applied at each majority decision of one calibration, with the decisions."""
    if not steps:
        raise ValueError("the trace holds no decision")
    for number, step in enumerate(steps):
        missing = [name for name, _, _ in TRACE_CODES if name not in step] + [n for n in ("kind", "decision")
                                                                             if n not in step]
        if missing:
            raise ValueError(f"trace step {number} lacks {', '.join(missing)}")
    plt = _pyplot()
    figure, axes = plt.subplots(figsize=(7.2, 3.6), dpi=100)
    index = np.arange(len(steps))
    for name, label, colour in TRACE_CODES:
        codes = np.array([step[name] for step in steps])
        axes.step(index, codes, where="mid", color=colour, linewidth=1.0, label=label)
        searching = np.array([step["kind"] == {"cmptrim": "trim"}.get(name, name) for step in steps])
        ones = searching & np.array([step["decision"] == 1 for step in steps])
        axes.plot(index[ones], codes[ones], "o", color=colour, markersize=2.5)
        axes.plot(index[searching & ~ones], codes[searching & ~ones], "o", mfc="none", color=colour,
                  markersize=2.5)
    axes.set_xlabel("majority decision")
    axes.set_ylabel("code")
    axes.set_ylim(-34, 34)
    axes.set_title(f"{title}\nfilled marker: decision 1, open marker: decision 0", fontsize=9)
    axes.legend(fontsize=8, loc="upper left", bbox_to_anchor=(1.0, 1.0))
    axes.grid(True, alpha=0.3)
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)
