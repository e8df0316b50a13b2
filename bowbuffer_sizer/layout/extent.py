import pya

layout = pya.Layout()
layout.read(gds)  # noqa: F821 (gds comes from klayout -rd)
tops = layout.top_cells()
if len(tops) != 1:
    raise RuntimeError(f"{gds} has {len(tops)} top cells, not one")  # noqa: F821
box = tops[0].bbox()
print(f"extent {tops[0].name} {box.width()} {box.height()} {layout.dbu}")
