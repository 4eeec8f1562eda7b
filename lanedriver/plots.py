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
