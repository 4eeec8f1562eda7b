import io
from pathlib import Path

import numpy as np

SIZE = (4.8, 3.2)
DPI = 80


def _pyplot():
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    return plt


def _save(plt, figure, path):
    """PNG with a 64-colour palette, a quarter of the size of the antialiased original."""
    from PIL import Image

    buffer = io.BytesIO()
    figure.savefig(buffer, format="png")
    plt.close(figure)
    buffer.seek(0)
    Image.open(buffer).convert("RGB").quantize(colors=64).save(path, optimize=True)


def draw_eye(axes, far_end, title):
    """Fold the repeating waveform over two UI around the eye centre and mark height and width."""
    ui = far_end.ui
    centre = far_end.t_start + far_end.eye.phase * ui
    fold = np.mod(far_end.time - centre + ui, 2 * ui) - ui
    period = far_end.bits.size * int(round(ui / (far_end.time[1] - far_end.time[0])))
    x, y = fold[:period] / ui, far_end.mv[:period]
    breaks = np.flatnonzero(np.diff(x) < 0) + 1
    for segment_x, segment_y in zip(np.split(x, breaks), np.split(y, breaks)):
        axes.plot(segment_x, segment_y, color="tab:blue", linewidth=0.5)

    eye = far_end.eye
    if eye.height > 0:
        axes.plot([0, 0], [-eye.height / 2, eye.height / 2], color="tab:red", linewidth=1.2)
        axes.plot([-eye.width / 2, eye.width / 2], [0, 0], color="tab:red", linewidth=1.2)
    axes.set_xlim(-1, 1)
    axes.set_xlabel("time (UI)")
    axes.set_ylabel("differential voltage (mV)")
    axes.set_title(title, fontsize=9)
    axes.text(0.02, 0.03, f"height {eye.height:.1f} mV, width {eye.width:.2f} UI", transform=axes.transAxes,
              fontsize=8)
    axes.grid(True, alpha=0.3)


def eye_png(path, far_end, title="model far-end eye"):
    plt = _pyplot()
    figure, axes = plt.subplots(figsize=SIZE, dpi=DPI)
    draw_eye(axes, far_end, title)
    figure.tight_layout()
    _save(plt, figure, path)


def comparison_png(path, far_end, lane_png, title="model"):
    """The model's eye beside the transistor lane's eye figure, read back from its PNG."""
    lane_png = Path(lane_png)
    if not lane_png.is_file():
        raise ValueError(f"{lane_png}: no transistor lane eye figure")
    plt = _pyplot()
    image = plt.imread(lane_png)
    figure, (left, right) = plt.subplots(1, 2, figsize=(2 * SIZE[0], SIZE[1]), dpi=DPI)
    draw_eye(left, far_end, title)
    right.imshow(image)
    right.set_axis_off()
    right.set_title("transistor lane", fontsize=9)
    figure.tight_layout()
    _save(plt, figure, path)
