"""P-tap rows and ring: are they one piece in tap, li1 and met1 alone, as the description says?"""
import klayout.db as db
import devmap

layout = devmap.load(devmap.GDS)
top = layout.top_cell()
dbu = layout.dbu


def region(number, datatype):
    return db.Region(top.begin_shapes_rec(layout.layer(number, datatype)))


nwell = region(64, 20)
tap = region(65, 44)
psdm = region(94, 20)
ptap = ((tap - nwell) & psdm).merged()
print("p-tap pieces", ptap.count())
for polygon in ptap.each():
    box = polygon.bbox().to_dtype(dbu)
    print(f"  {box}  {box.width():.2f} x {box.height():.2f}")
print("p-tap pieces joined by tap alone:", ptap.merged().count())
ntap = (tap & nwell).merged()
print("n-tap pieces", ntap.count())
for polygon in ntap.each():
    box = polygon.bbox().to_dtype(dbu)
    holes = polygon.holes()
    print(f"  {box}  ring={'yes' if holes else 'no'}")
