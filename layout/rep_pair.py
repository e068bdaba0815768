"""Layout of rep_pair, the surfing repeater pair, in IHP SG13G2, drawn with gdstk.

The sizes are those of cells/rep_pair.sp: main inverters 28/44.8 um in 4 fingers each, surfing inverters
11.2/17.92 um in 2 fingers each, all at the minimum length of 0.13 um. The T half is drawn on
the left and mirrored about x = 0 into the C half, so both lines see the same wiring. The surfing
inverters sit next to the mirror axis, so each cross-over wire (T output to the C surfing gates, and C
output to the T surfing gates) is one Metal3 track of the same length, from the output spine between the
main and surfing devices of one half to the surfing gate tie of the other; the two tracks lie the same
distance either side of the middle of the channel between the NMOS and PMOS rows.

    python3 layout/rep_pair.py [--gds build/layout/rep_pair.gds] [--png doc/plots/rep_pair_layout.png]

The GDS goes under build/ and is never committed; the PNG is the committed picture of the layout.
"""

import argparse
from pathlib import Path

import gdstk

ROOT = Path(__file__).resolve().parent.parent

# GDS layer and datatype of each drawn layer (the kit's layer map, klayout/tech/sg13g2.map)
LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "pSD": (14, 0), "NWell": (31, 0),
    "Metal1": (8, 0), "Via1": (19, 0), "Metal2": (10, 0), "Via2": (29, 0), "Metal3": (30, 0),
}
TEXT = {"Metal1": (8, 25), "Metal2": (10, 25), "Metal3": (30, 25)}

# rules of the kit (the values of its KLayout deck), um
GATE_L = 0.13        # Gat.a: minimum length, as in the schematic
SD = 0.38            # source or drain between two gates: Cnt.f 0.11 + Cnt.a 0.16 + Cnt.f 0.11
CONT = 0.16          # Cnt.a
CONT_PITCH = 0.34    # Cnt.a + Cnt.b 0.18
CONT_IN_ACTIV = 0.07  # Cnt.c
M1_END = 0.05        # M1.c1: Metal1 end over a contact
VIA = 0.19           # V1.a and Vn.a
VIA_PITCH = 0.41     # V1.b 0.22 between vias
POLY_END = 0.18      # Gat.c: gate end beyond the active area
BAR_GAP = 0.25       # gate bar to the active area; leaves Cnt.e (0.14) to the bar's contacts
BAR = 0.30           # gate bar: a contact with Cnt.d (0.07) of poly each side
M1_SD = 0.22         # source and drain strips: a via with V1.c (0.01) each side

# placement, um
AXIS_GAP = 0.6       # surfing devices' active edge to the mirror axis
DEVICE_GAP = 1.0     # main to surfing devices
N_TOP = 7.0          # top edge of every NMOS active area (the channel starts here)
P_BOTTOM = 8.6       # bottom edge of every PMOS active area
CHANNEL_MID = (N_TOP + P_BOTTOM) / 2
TRACK_OFFSET = 0.28  # each cross-over track's centre from the channel's middle
TRACK_W = 0.28       # Metal3 track: Via2 with 0.045 each side
OUT_W = 0.6          # Metal2 output spine from the NMOS to the PMOS drain strap

# the four devices of one half: (name, fingers, finger width), as cells/rep_pair.sp fingers them
MAIN_N = ("main_n", 4, 7.0)      # 28 um
MAIN_P = ("main_p", 4, 11.2)     # 44.8 um
SURF_N = ("surf_n", 2, 5.6)      # 11.2 um
SURF_P = ("surf_p", 2, 8.96)     # 17.92 um
P_TOP = P_BOTTOM + max(MAIN_P[2], SURF_P[2])


def snap(v):
    return round(v / 0.005) * 0.005


class Half:
    """Rectangles of the T half (x < 0) by layer; mirrored, they are the C half."""

    def __init__(self):
        self.rects = []   # (layer, x0, y0, x1, y1)
        self.labels = []  # (layer, text, x, y)

    def rect(self, layer, x0, y0, x1, y1):
        x0, x1 = sorted((snap(x0), snap(x1)))
        y0, y1 = sorted((snap(y0), snap(y1)))
        self.rects.append((layer, x0, y0, x1, y1))

    def square(self, layer, x, y, size):
        x, y = snap(x), snap(y)   # centre on the grid first, so that every contact and via stays square
        self.rect(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)

    def contacts(self, x, y0, y1):
        """A column of contacts centred on x, inside y0..y1 with the active area's enclosure."""
        room = y1 - y0 - 2 * CONT_IN_ACTIV
        n = int((room + CONT_PITCH - CONT) / CONT_PITCH + 1e-9)
        span = n * CONT_PITCH - (CONT_PITCH - CONT)
        start = y0 + (y1 - y0 - span) / 2
        for k in range(n):
            c = start + k * CONT_PITCH + CONT / 2
            self.square("Cont", x, c, CONT)
        return start, start + span

    def mos(self, device, x_right, pmos, rail_y, strap):
        """One multi-finger transistor whose active area ends at x_right.

        Fingers are vertical; the gate bar faces the channel between the rows, sources run to the rail
        at rail_y, and drains get two vias each into the output strap (y0, y1) on Metal2. Returns the
        gate bar's x extent and the drain strips' x centres.
        """
        _, fingers, w = device
        width = fingers * GATE_L + (fingers + 1) * SD
        x0 = x_right - width
        y0, y1 = (P_BOTTOM, P_BOTTOM + w) if pmos else (N_TOP - w, N_TOP)
        self.rect("Activ", x0, y0, x_right, y1)
        gates = [x0 + SD + k * (SD + GATE_L) + GATE_L / 2 for k in range(fingers)]
        strips = [x0 + SD / 2 + k * (SD + GATE_L) for k in range(fingers + 1)]
        # gate fingers, joined by a poly bar on the channel side
        bar0, bar1 = (y0 - BAR_GAP - BAR, y0 - BAR_GAP) if pmos else (y1 + BAR_GAP, y1 + BAR_GAP + BAR)
        for g in gates:
            if pmos:
                self.rect("GatPoly", g - GATE_L / 2, bar1, g + GATE_L / 2, y1 + POLY_END)
            else:
                self.rect("GatPoly", g - GATE_L / 2, y0 - POLY_END, g + GATE_L / 2, bar0)
        bar_x0, bar_x1 = gates[0] - CONT / 2 - 0.07, gates[-1] + CONT / 2 + 0.07
        self.rect("GatPoly", bar_x0, bar0, bar_x1, bar1)
        for g in gates:
            self.square("Cont", g, (bar0 + bar1) / 2, CONT)
        self.rect("Metal1", gates[0] - CONT / 2 - M1_END, bar0 + 0.02, gates[-1] + CONT / 2 + M1_END, bar1 - 0.02)
        # sources on even strips, drains on odd strips
        drains = []
        for k, s in enumerate(strips):
            c0, c1 = self.contacts(s, y0, y1)
            m0, m1 = c0 - M1_END, c1 + M1_END
            if k % 2 == 0:
                if pmos:
                    self.rect("Metal1", s - M1_SD / 2, m0, s + M1_SD / 2, rail_y)
                else:
                    self.rect("Metal1", s - M1_SD / 2, rail_y, s + M1_SD / 2, m1)
            else:
                self.rect("Metal1", s - M1_SD / 2, m0, s + M1_SD / 2, m1)
                mid = (strap[0] + strap[1]) / 2
                for v in (mid - VIA_PITCH / 2, mid + VIA_PITCH / 2):
                    self.square("Via1", s, v, VIA)
                drains.append(s)
        return (bar_x0, bar_x1), (bar0, bar1), drains, (x0, y0, x_right, y1)


def stack_down(half, x, y, to_metal1=True):
    """Via2 from a Metal3 track onto Metal2 at (x, y), and a Via1 under it onto Metal1."""
    half.square("Via2", x, y, VIA)
    half.square("Metal2", x, y, 0.40)
    if to_metal1:
        half.square("Via1", x, y, VIA)


def draw_half(track_y, other_track_y):
    """The T half: main and surfing inverters, rails, taps, output spine and the T output's cross-over track.

    track_y is the height of this half's own track (its output to the other half's surfing gates);
    other_track_y that of the track arriving from the other half at this half's surfing gates.
    """
    h = Half()
    vss_rail = (-0.95, -0.35)
    vdd_rail = (P_TOP + 0.40, P_TOP + 1.00)
    # drain straps across the part of each row that every device of the row spans
    n_mid = N_TOP - min(MAIN_N[2], SURF_N[2]) / 2
    p_mid = P_BOTTOM + min(MAIN_P[2], SURF_P[2]) / 2
    n_strap = (n_mid - 0.35, n_mid + 0.35)
    p_strap = (p_mid - 0.35, p_mid + 0.35)

    surf_right = -AXIS_GAP
    main_right = surf_right - max(d[1] * GATE_L + (d[1] + 1) * SD for d in (SURF_N, SURF_P)) - DEVICE_GAP
    bars = {}
    drains = []
    for device, right, pmos in [(MAIN_N, main_right, False), (MAIN_P, main_right, True),
                                (SURF_N, surf_right, False), (SURF_P, surf_right, True)]:
        rail = vdd_rail[0] if pmos else vss_rail[1]
        strap = p_strap if pmos else n_strap
        bx, by, d, box = h.mos(device, right, pmos, rail, strap)
        bars[device[0]] = (bx, by, box)
        drains += d
    left = min(b[2][0] for b in bars.values()) - 0.40

    # drain straps on Metal2 over each row, joined by the output spine in the gap between main and surfing
    # devices, clear of the surfing gate tie where the other line's track lands
    centre = main_right + DEVICE_GAP / 2
    spine = (centre - OUT_W / 2, centre + OUT_W / 2)
    for strap in (n_strap, p_strap):
        h.rect("Metal2", min(drains) - 0.15, strap[0], max(drains) + 0.15, strap[1])
    h.rect("Metal2", spine[0], n_strap[0], spine[1], p_strap[1])

    # gate ties across the channel: main inverter (the input) and surfing inverter (the other line)
    ties = {}
    for n_name, p_name in [("main_n", "main_p"), ("surf_n", "surf_p")]:
        (nx, ny, _), (px, py, _) = bars[n_name], bars[p_name]
        lo, hi = max(nx[0], px[0]), min(nx[1], px[1])
        x = (lo + hi) / 2
        h.rect("Metal1", x - 0.15, ny[0] + 0.02, x + 0.15, py[1] - 0.02)
        ties[n_name] = x

    # this half's cross-over track: from its output spine over the axis to the mirrored surfing tie
    x_out = (spine[0] + spine[1]) / 2
    x_far = -ties["surf_n"]
    h.rect("Metal3", x_out - 0.20, track_y - TRACK_W / 2, x_far + 0.20, track_y + TRACK_W / 2)
    stack_down(h, x_out, track_y, to_metal1=False)
    # the landing of the other half's track on this half's surfing tie
    stack_down(h, ties["surf_n"], other_track_y)

    # rails with their taps: p+ substrate tie under VSS, n+ well tie under VDD
    h.rect("Metal1", left, vss_rail[0], 0, vss_rail[1])
    h.rect("Activ", left + 0.1, -0.85, 0, -0.45)
    h.rect("pSD", left - 0.05, -1.0, 0, -0.32)
    h.rect("Metal1", left, vdd_rail[0], 0, vdd_rail[1])
    h.rect("Activ", left + 0.1, P_TOP + 0.50, 0, P_TOP + 0.90)
    x = left + 0.3
    while x < -0.2:
        h.square("Cont", x, -0.65, CONT)
        h.square("Cont", x, P_TOP + 0.70, CONT)
        x += 0.5
    # p+ implant over the PMOS row, clear of the well tie
    p_top = max(b[2][3] for k, b in bars.items() if k.endswith("_p"))
    h.rect("pSD", left + 0.1, P_BOTTOM - 0.30, 0, p_top + 0.30)
    h.rect("NWell", left - 0.2, CHANNEL_MID, 0, P_TOP + 1.20)

    # port labels: input on the main gate tie, output on the spine, rails on the rails
    h.labels += [("Metal1", "in", ties["main_n"], CHANNEL_MID), ("Metal2", "out", x_out, CHANNEL_MID),
                 ("Metal1", "vss", left + 0.5, sum(vss_rail) / 2), ("Metal1", "vdd", left + 0.5, sum(vdd_rail) / 2)]
    return h


def build():
    """The top cell rep_pair: the T half on the left, its mirror image as the C half on the right."""
    low, high = CHANNEL_MID - TRACK_OFFSET, CHANNEL_MID + TRACK_OFFSET
    t_half = draw_half(low, high)     # the T output's track runs low, the C output's high
    c_half = draw_half(high, low)
    lib = gdstk.Library("pirwave", unit=1e-6, precision=1e-9)
    cell = lib.new_cell("rep_pair")
    names = {"T": {"in": "tin", "out": "tout"}, "C": {"in": "cin", "out": "cout"}}
    for side, half, sign in [("T", t_half, 1), ("C", c_half, -1)]:
        for layer, x0, y0, x1, y1 in half.rects:
            l, d = LAYERS[layer]
            cell.add(gdstk.rectangle((sign * x0, y0), (sign * x1, y1), layer=l, datatype=d))
        for layer, text, x, y in half.labels:
            if text in ("vdd", "vss") and side == "C":
                continue
            l, d = TEXT[layer]
            cell.add(gdstk.Label(names[side].get(text, text), (sign * x, y), layer=l, texttype=d))
    # the rails, taps, implant and well drawn by each half meet at the axis; merge each layer's shapes
    merged = gdstk.Cell("rep_pair")
    for (l, d) in LAYERS.values():
        shapes = [p for p in cell.polygons if p.layer == l and p.datatype == d]
        if shapes:
            for p in gdstk.boolean(shapes, [], "or", layer=l, datatype=d):
                merged.add(p)
    for label in cell.labels:
        merged.add(label)
    out = gdstk.Library("pirwave", unit=1e-6, precision=1e-9)
    out.add(merged)
    return out, merged


def plot(cell, path):
    """A small picture of the layout by layer, for the README."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    from matplotlib.patches import Polygon

    style = [("NWell", "#bbbbbb", 0.25), ("Activ", "#2e8b57", 0.55), ("pSD", "#e0a000", 0.12),
             ("GatPoly", "#d02020", 0.7), ("Metal1", "#1f4fd0", 0.35), ("Metal2", "#8030c0", 0.35),
             ("Metal3", "#00a0a0", 0.6)]
    (x0, y0), (x1, y1) = cell.bounding_box()
    fig, ax = plt.subplots(figsize=(2.2 + 6.0 * (x1 - x0) / (y1 - y0), 7.0), dpi=100)
    for name, colour, alpha in style:
        l, d = LAYERS[name]
        first = True
        for p in cell.polygons:
            if p.layer == l and p.datatype == d:
                ax.add_patch(Polygon(p.points, closed=True, fc=colour, ec="none", alpha=alpha,
                                     label=name if first else None))
                first = False
    for label in cell.labels:
        if label.layer in (8, 10, 30) and label.text in ("tin", "cin", "tout", "cout", "vdd", "vss"):
            ax.annotate(label.text, label.origin, fontsize=7, ha="center", va="center")
    ax.set_xlim(x0 - 0.5, x1 + 0.5)
    ax.set_ylim(y0 - 0.5, y1 + 0.5)
    ax.set_aspect("equal")
    ax.set_xlabel("x (um)")
    ax.set_ylabel("y (um)")
    ax.set_title(f"rep_pair in SG13G2: {x1 - x0:.2f} x {y1 - y0:.2f} um (layout/rep_pair.py)", fontsize=9)
    ax.legend(loc="center left", bbox_to_anchor=(1.02, 0.5), fontsize=7, frameon=False)
    fig.tight_layout()
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    fig.savefig(path)


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--gds", default=str(ROOT / "build" / "layout" / "rep_pair.gds"))
    parser.add_argument("--png", help="also draw the layout into this PNG")
    args = parser.parse_args()
    lib, cell = build()
    Path(args.gds).parent.mkdir(parents=True, exist_ok=True)
    lib.write_gds(args.gds)
    if args.png:
        plot(cell, args.png)
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
