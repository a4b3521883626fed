# $PYTHON_EXE layout/extblock.py FILE.gds
# Magic writes rppd without EXTBlock (111/0), and without it the resistor is no rppd. Each cell that
# holds PolyRes (128/0) gets EXTBlock over its resistor poly, 0.18 um around (Rppd.d), with gaps
# under 0.31 um closed (EXTB.b), as the kit's own PCell draws it. Magic draws the body on PolyRes
# alone and only the heads on GatPoly (5/0), so both count.
import sys
import klayout.db as db

path = sys.argv[1]
layout = db.Layout()
layout.read(path)
poly = layout.layer(5, 0)
polyres = layout.layer(128, 0)
extblock = layout.layer(111, 0)
dbu = layout.dbu

count = 0
for cell in layout.each_cell():
    marks = db.Region(cell.shapes(polyres))
    if marks.is_empty():
        continue
    body = (db.Region(cell.shapes(poly)) + marks).merged().interacting(marks)
    grow = int(round(0.18 / dbu))
    close = int(round(0.155 / dbu))
    cell.shapes(extblock).insert(body.sized(grow).sized(close).sized(-close))
    count += 1

if count == 0:
    sys.exit(f"{path}: no rppd to mark")
layout.write(path)
