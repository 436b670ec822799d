#!/usr/bin/env python3
"""Layout picture"""

import argparse
import math
import os
import sys
import tempfile
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import plot_run  # noqa: E402
from plot_run import PlotError  # noqa: E402

TOOL = "plot_layout"
HEIGHT_IN = 7.0
MARGIN = 0.04
# The kit's stipples do not compress, so the picture is written with a palette to stay small
PALETTE = 64


def scale_length(span_um):
    """A round scale bar length of about a fifth of the span: 1, 2 or 5 times a power of ten, in um."""
    target = span_um / 5
    power = 10 ** math.floor(math.log10(target))
    return max(step * power for step in (1, 2, 5) if step * power <= target)


def render(gds, png, pixels):
    """Render the top cell with the kit's layer colours; returns its box in um."""
    import klayout.db as db
    import klayout.lay as lay
    pdk_root = os.environ.get("PDK_ROOT", "/opt/pdk")
    properties = Path(pdk_root) / "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"
    if not properties.is_file():
        raise PlotError(f"no KLayout layer properties at {properties}")
    layout = db.Layout()
    try:
        layout.read(str(gds))
    except RuntimeError as error:
        raise PlotError(f"{gds}: {error}") from None
    if layout.top_cell() is None:
        raise PlotError(f"{gds} holds no single top cell")
    box = layout.top_cell().dbbox()
    if box.empty() or box.width() <= 0 or box.height() <= 0:
        raise PlotError(f"{gds}: the top cell is empty")

    # Frame the cell with a small margin at the picture's own aspect
    margin = MARGIN * max(box.width(), box.height())
    frame = db.DBox(box.left - margin, box.bottom - margin, box.right + margin, box.top + margin)
    width = max(1, round(pixels * frame.width() / frame.height()))
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.load_layout(str(gds), 0)
    view.load_layer_props(str(properties))
    view.max_hier()
    view.save_image_with_options(str(png), width, pixels, 0, 0, 0, frame, False)
    return layout.top_cell().name, box, frame


def main(argv=None):
    parser = argparse.ArgumentParser(description="picture of a layout with a scale bar")
    parser.add_argument("gds")
    parser.add_argument("png")
    parser.add_argument("--pixels", type=int, default=560, help="height of the rendered layout")
    parser.add_argument("--source", default="layout/unary_array.tcl", help="script that drew the layout")
    args = parser.parse_args(argv)

    plt = plot_run.pyplot()
    try:
        if not Path(args.gds).is_file():
            raise PlotError(f"{args.gds} does not exist")
        plot_run.progress(TOOL, f"rendering {args.gds}")
        with tempfile.TemporaryDirectory(prefix="plot_layout_") as scratch:
            picture = Path(scratch) / "layout.png"
            name, box, frame = render(args.gds, picture, args.pixels)
            image = plt.imread(str(picture))
    except PlotError as error:
        print(f"{TOOL}: error: {error}", file=sys.stderr)
        return 1

    # Place the picture on axes in um and draw the scale bar
    aspect = frame.width() / frame.height()
    figure, axes = plt.subplots(figsize=(HEIGHT_IN * aspect * 0.8 + 1.6, HEIGHT_IN))
    axes.imshow(image, extent=(frame.left, frame.right, frame.bottom, frame.top), interpolation="antialiased")
    bar = scale_length(box.width())
    room = 0.08 * frame.height()
    axes.set_xlim(frame.left, frame.right)
    axes.set_ylim(frame.bottom - room, frame.top)
    bottom = frame.bottom - 0.6 * room
    axes.plot([box.left, box.left + bar], [bottom, bottom], color="black", linewidth=3, solid_capstyle="butt")
    axes.text(box.left + bar + 0.02 * frame.width(), bottom, f"{bar:g} um", va="center", fontsize=9)
    axes.set_xlabel("x (um)")
    axes.set_ylabel("y (um)")
    plot_run.title(axes, f"{name} layout, {box.width():.1f} um x {box.height():.1f} um",
                   f"drawn view, {Path(args.gds).name} from {args.source}")
    figure.tight_layout()
    plot_run.save(figure, args.png, TOOL, colours=PALETTE)
    return 0


if __name__ == "__main__":
    sys.exit(main())
