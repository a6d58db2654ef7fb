"""Inline the class styles of an xschem SVG plot, for ImageMagick's own SVG reader.

xschem writes its colours as CSS classes (.l0 ... .l21) in a <style> block; ImageMagick's
internal renderer (MSVG) ignores classes, so wires and texts vanish from the PNG. This copies
each class's declarations into a style attribute and names a font that the machine has.
Usage: python3 xschem/svg_inline.py IN.svg OUT.svg
"""
import re
import sys


def inline(svg: str, font: str = "DejaVu Sans") -> str:
    styles = {name: " ".join(body.split())
              for name, body in re.findall(r"\.(l\d+)\s*\{([^}]*)\}", svg)}
    if not styles:
        raise SystemExit("svg_inline: no xschem layer classes (.lN) in the SVG")

    def repl(m):
        name, rest = m.group(1), m.group(2)
        if name not in styles:
            raise SystemExit(f"svg_inline: class {name} has no style")
        extra = re.search(r'style="([^"]*)"', rest)
        own = extra.group(1) if extra else ""
        rest = re.sub(r'\s*style="[^"]*"', "", rest)
        return f'style="{styles[name]} {own}"{rest}'

    svg = re.sub(r'class="(l\d+)"((?:\s+style="[^"]*")?)', repl, svg)
    return svg.replace("<text ", f'<text font-family="{font}" ')


if __name__ == "__main__":
    if len(sys.argv) != 3:
        raise SystemExit(__doc__)
    with open(sys.argv[1]) as f:
        text = f.read()
    with open(sys.argv[2], "w") as f:
        f.write(inline(text))
