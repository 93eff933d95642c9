import klayout.db as db

# klayout -zz -rd gds=IN -rd out=OUT -r scripts/flatten_gds.py
layout = db.Layout()
layout.read(gds)  # noqa: F821
tops = layout.top_cells()
if len(tops) != 1:
    raise SystemExit(f"flatten_gds: {len(tops)} top cells in {gds}; one expected")  # noqa: F821
tops[0].flatten(True)
layout.write(out)  # noqa: F821
