# place.py -- gdstk: altr_tap_1 (row 1) under the kit's tapvpwrvgnd_1 flipped (row 2)
import os
import gdstk
ALTR = os.path.join(os.environ.get("ROOT", "."), "build/src/gds/altr_tap_1.gds")
KIT  = os.path.join(os.environ["PDK_ROOT"], "sky130A/libs.ref/sky130_fd_sc_hd/gds/sky130_fd_sc_hd.gds")
H = 2.72
MET1_LBL, MET2_LBL, MET1 = (68, 5), (69, 5), (68, 20)

altr = gdstk.read_gds(ALTR).cells[0]
kit  = [c for c in gdstk.read_gds(KIT).cells if c.name == "sky130_fd_sc_hd__tapvpwrvgnd_1"][0]
out = gdstk.Library("case5", unit=1e-6, precision=1e-9)
out.add(altr, kit)

def lbl(c, text, xy, ly):
    c.add(gdstk.Label(text, xy, layer=ly[0], texttype=ly[1]))

def row1(c):
    c.add(gdstk.Reference(altr, (0, 0)))
    lbl(c, "VGND", (0.23, 0.0), MET1_LBL)
    lbl(c, "VPWR", (0.23, H), MET1_LBL)
    lbl(c, "KAPWR", (0.23, 1.88), MET2_LBL)

# case: kit tap mirrored about x, VPWR rail on y=2.72, body 2.72..5.44, same x 0..0.46
shared = gdstk.Cell("case5_shared"); row1(shared)
shared.add(gdstk.Reference(kit, (0, 2 * H), x_reflection=True))
lbl(shared, "VGND2", (0.23, 2 * H), MET1_LBL)

# control A: same pair, kit tap 5 um to the right in row 2; VPWR rails joined by a bare met1
# strip (no n-well under it), so the only difference from the case is the well overlap
apart = gdstk.Cell("case5_apart"); row1(apart)
apart.add(gdstk.Reference(kit, (5.0, 2 * H), x_reflection=True))
apart.add(gdstk.rectangle((0.46, H - 0.24), (5.0, H + 0.24), layer=MET1[0], datatype=MET1[1]))
lbl(apart, "VGND2", (5.23, 2 * H), MET1_LBL)

# control B: altr_tap_1 alone, its own row's well only
alone = gdstk.Cell("case5_alone"); row1(alone)

out.add(shared, apart, alone)
out.write_gds("case5.gds")
for c in (shared, apart, alone):
    print(c.name, c.bounding_box())
