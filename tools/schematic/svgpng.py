# xschem SVG to PNG

import re
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
from matplotlib.patches import Circle, Polygon, Rectangle  # noqa: E402


def styles(text):
    found = {}
    for name, body in re.findall(r"\.(l\d+)\s*\{([^}]*)\}", text):
        style = dict(re.findall(r"([\w-]+)\s*:\s*([^;]+);", body))
        found[name] = style
    return found


def points(path):
    """Polyline points of an SVG path of M, L and z commands; an arc (A) is drawn as its chord."""
    pattern = r"[MLA]\s*(?:[-\d.]+ [-\d.]+ [-\d.]+ [01] [01] )?(-?[\d.]+)[ ,](-?[\d.]+)"
    return [(float(x), float(y)) for x, y in re.findall(pattern, path)]


def convert(svg, png, dpi=100):
    """Draw the lines, circles and texts of an xschem SVG with matplotlib."""
    text = Path(svg).read_text()
    size = re.search(r'<svg[^>]*width="([\d.]+)" height="([\d.]+)"', text)
    if not size:
        raise ValueError(f"{svg} is not an SVG from xschem")
    width, height = float(size.group(1)), float(size.group(2))
    classes = styles(text)
    figure = plt.figure(figsize=(width / dpi, height / dpi), dpi=dpi)
    axes = figure.add_axes([0, 0, 1, 1])
    axes.set_xlim(0, width)
    axes.set_ylim(height, 0)
    axes.axis("off")

    # Draw shapes
    for tag, attributes in re.findall(r"<(path|circle|rect)\s([^>]*)/>", text):
        found = dict(re.findall(r'([\w-]+)="([^"]*)"', attributes))
        style = classes.get(found.get("class"), {})
        stroke = style.get("stroke", "#ffffff").strip()
        fill = style.get("fill", "none").strip()
        alpha = float(style.get("fill-opacity", 1))
        line = max(float(style.get("stroke-width", 1)) * 72 / dpi, 1.0)
        if tag == "rect":
            axes.add_patch(Rectangle((float(found["x"]), float(found["y"])), float(found["width"]),
                                     float(found["height"]), facecolor=fill, edgecolor="none", zorder=0))
        elif tag == "circle":
            axes.add_patch(Circle((float(found["cx"]), float(found["cy"])), float(found["r"]),
                                  facecolor=stroke, edgecolor="none", zorder=3))
        else:
            corners = points(found.get("d", ""))
            if len(corners) >= 3 and fill != "none" and "fill:none" not in found.get("style", ""):
                axes.add_patch(Polygon(corners, closed=True, facecolor=fill, alpha=alpha, edgecolor="none", zorder=1))
            if len(corners) >= 2:
                axes.plot([c[0] for c in corners], [c[1] for c in corners], color=stroke, linewidth=line,
                          solid_capstyle="round", zorder=2)

    # Draw texts
    for attributes, content in re.findall(r"<text\s([^>]*)>(.*?)</text>", text, flags=re.S):
        found = dict(re.findall(r'([\w:-]+)="([^"]*)"', attributes))
        place = re.search(r"translate\((-?[\d.]+),\s*(-?[\d.]+)\)", found.get("transform", ""))
        if not place:
            continue
        turn = re.search(r"rotate\((-?[\d.]+)\)", found.get("transform", ""))
        angle = -float(turn.group(1)) if turn else 0.0
        lines = re.findall(r"<tspan[^>]*>(.*?)</tspan>", content, flags=re.S) or [content]
        label = "\n".join(unescape(line) for line in lines)
        points_size = float(found.get("font-size", 10)) * 72 / dpi
        axes.text(float(place.group(1)), float(place.group(2)), label, color=found.get("fill", "#ffffff"),
                  fontsize=points_size, rotation=angle, rotation_mode="anchor", ha="left", va="baseline",
                  family="DejaVu Sans", zorder=4, linespacing=1.0)
    figure.savefig(png, dpi=dpi)
    plt.close(figure)
    return png


def unescape(text):
    return text.replace("&lt;", "<").replace("&gt;", ">").replace("&quot;", '"').replace("&amp;", "&")
