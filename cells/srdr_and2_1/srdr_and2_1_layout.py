"""Layout of srdr_and2_1, the self-resetting dual-rail AND2.

The PMOS row holds the true rail (the output inverter's two fingers, the dt
keeper and its series device, the precharges of dt and st1 and the st1
refill), the reset NOR and then the complement rail. Each NMOS sits under the
PMOS that shares its gate or its drain. Gate contacts and short li1 wires
fill the band between the rows, and met1 carries A, X, X_N and rstb where
they cross other wires.
"""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[2] / "scripts"))

from layout import rules  # noqa: E402
from layout.devices import Strip  # noqa: E402
from layout.drawing import Drawing, Rect, snap  # noqa: E402

NAME = "srdr_and2_1"
SITES = 17

# W and L of each device, as in the schematic. Mxp and Myp are drawn as two
# fingers of half their width each.
SIZES = {
    "Mpt": (0.42, 0.15), "Mkt": (0.42, 0.15), "Mkt2": (0.42, 0.75), "Ma": (0.84, 0.15), "Mb": (1.05, 0.15),
    "Mps1": (0.42, 0.15), "Mfs1": (0.63, 0.15), "Mfa": (0.63, 0.15), "Mxp": (0.84, 0.15), "Mxn": (0.42, 0.15),
    "Mpf": (0.42, 0.15), "Mkf": (0.42, 0.3), "Man": (0.55, 0.15), "Mbn": (0.55, 0.15),
    "Myp": (0.84, 0.15), "Myn": (0.42, 0.15),
    "Mr1": (0.42, 0.15), "Mr2": (0.42, 0.15), "Mr3": (0.42, 0.15), "Mr4": (0.42, 0.15),
}

LICON = rules.LICON_SIZE
MCON_PAD_HALF = LICON / 2 + rules.MET1_MCON_ENCLOSURE
POLY_PAD_HALF = LICON / 2 + rules.POLY_LICON_ENCLOSURE_ONE_DIRECTION
LI_PAD_HALF = LICON / 2 + rules.LI_LICON_ENCLOSURE_ONE_DIRECTION
# A contacted terminal between gates of unequal width
STEP = rules.DIFF_GATE_EXTENSION + rules.POLY_DIFF_SPACING


def gate(strip, name, net, column=None, finger=""):
    return strip.gate(name + finger, net, *SIZES[name], column=column)


def beside(edge, side):
    """The centre of a licon whose li1 clears a wire's edge by li1 spacing, to its left (-1) or right (+1)."""
    return snap(edge + side * (rules.LI_SPACING + LICON / 2))


def above(device):
    """The lowest centre of a poly contact over an NMOS device."""
    return snap(device.top + rules.POLY_LICON_NDIFF_SPACING + LICON / 2)


def draw(path):
    d = Drawing(NAME, SITES)
    t = d.template
    d.row_frame()

    # Rows: diffusion clear of the sides, gates clear of the mirrored rows
    margin = rules.DIFF_EDGE_MARGIN
    n_edge = snap(t.vgnd_y + rules.GATE_EDGE_MARGIN)
    p_edge = snap(t.vpwr_y - rules.GATE_EDGE_MARGIN)

    # PMOS row, hung from the top so that the band below it is widest. The
    # keeper's series device is long. kt and fs are longer than they need to
    # be, so that the B_N pin lands on a track clear of its neighbours and
    # Mfa's gate contact, pushed toward Mr1, clears Mfs1's column. nor1 is
    # long enough for a contact on Mr1's column to clear Mr2's.
    true_p = Strip(margin, p_edge, align="top")
    true_p.terminal("VPWR", place="top")
    mxp_outer = gate(true_p, "Mxp", "dt", finger="b")
    x_p = true_p.terminal("X", contacts=2, place="bottom")
    mxp = gate(true_p, "Mxp", "dt")
    true_p.terminal("VPWR", place="top", length=STEP)
    mkt = gate(true_p, "Mkt", "X")
    true_p.terminal("kt", contacts=0, length=0.44)
    mkt2 = gate(true_p, "Mkt2", "VGND")
    dt_p = true_p.terminal("dt", place="bottom")
    mpt = gate(true_p, "Mpt", "rstb")
    true_p.terminal("VPWR", place="top", length=STEP)
    mps1 = gate(true_p, "Mps1", "rstb")
    st1_p = true_p.terminal("st1", place="bottom")
    mfs1 = gate(true_p, "Mfs1", "B")
    true_p.terminal("fs", contacts=0, length=0.24)
    mfa = gate(true_p, "Mfa", "A")
    true_p.terminal("VPWR", place="top", length=STEP)
    mr1 = gate(true_p, "Mr1", "X")
    true_p.terminal("nor1", contacts=0, length=0.27)
    mr2 = gate(true_p, "Mr2", "X_N")
    rstb_p = true_p.terminal("rstb", place="bottom")
    true_p.draw(d)

    # Mkf's contacts sit right of the df wire, and its VPWR region is long
    # enough for their poly pads to clear Myp's column.
    reach = rules.LI_SPACING + LICON + rules.POLY_LICON_ENCLOSURE - rules.LICON_GATE_SPACING
    mkf_vpwr = max(STEP, snap(reach - SIZES["Mkf"][1] + rules.POLY_SPACING))

    false_p = Strip(snap(true_p.right + rules.DIFF_SPACING), p_edge, align="top")
    false_p.terminal("VPWR", place="top")
    mpf = gate(false_p, "Mpf", "rstb")
    df_p = false_p.terminal("df", place="bottom")
    mkf = gate(false_p, "Mkf", "X_N")
    false_p.terminal("VPWR", place="top", length=mkf_vpwr)
    myp = gate(false_p, "Myp", "df")
    xn_p = false_p.terminal("X_N", contacts=2, place="bottom")
    myp_outer = gate(false_p, "Myp", "df", finger="b")
    false_p.terminal("VPWR", place="top")
    false_p.draw(d)
    if false_p.right > d.width - margin:
        raise ValueError(f"the PMOS row ends at {false_p.right}, past {d.width - margin}")

    # NMOS row
    inverter_n = Strip(None, n_edge)
    x_n = inverter_n.terminal("X", place="top")
    mxn = gate(inverter_n, "Mxn", "dt", column=mxp.left)
    inverter_n.terminal("VGND", place="bottom")
    inverter_n.draw(d)

    stack_n = Strip(None, n_edge)
    dt_n = stack_n.terminal("dt", place="top")
    ma = gate(stack_n, "Ma", "A", column=mpt.left)
    st1_n = stack_n.terminal("st1", place="top")
    mb = gate(stack_n, "Mb", "B", column=mps1.left)
    stack_n.terminal("VGND", place="bottom")
    mr3 = gate(stack_n, "Mr3", "X", column=mr1.left)
    rstb_n = stack_n.terminal("rstb", place="top")
    mr4 = gate(stack_n, "Mr4", "X_N")
    stack_n.terminal("VGND", place="bottom")
    mbn = gate(stack_n, "Mbn", "B_N", column=mpf.left)
    df_n = stack_n.terminal("df", place="top")
    man = gate(stack_n, "Man", "A_N", column=mkf.left)
    stack_n.terminal("VGND", place="bottom")
    myn = gate(stack_n, "Myn", "df", column=myp.left)
    xn_n = stack_n.terminal("X_N", place="top")
    stack_n.draw(d)

    for strip in (true_p, false_p):
        strip.strap(d, t.power_pin, t.vpwr_y)
    for strip in (inverter_n, stack_n):
        strip.strap(d, t.ground_pin, t.vgnd_y)

    # Band between the rows: the lowest and highest centres of poly contacts,
    # over narrow and over wide devices
    band_low = above(mxn)
    wide_low = above(ma)
    band_high = snap(mpt.bottom - rules.POLY_LICON_PDIFF_SPACING - LICON / 2)
    wide_high = snap(myp.bottom - rules.POLY_LICON_PDIFF_SPACING - LICON / 2)

    def column(gate, bottom, top):
        d.rect("poly", gate.left, bottom, gate.right, top)

    def li_run(left, right, y):
        d.rect("li1", left, snap(y - LICON / 2), right, snap(y + LICON / 2))

    # dt: the inverter's fingers joined under X, Mxp and Mxn sharing a
    # column, contacted right of the X wire
    d.rect("li1", x_n.li.left, x_n.li.bottom, x_n.li.right, x_p.li.top)
    bridge_top = snap(mxp.bottom - rules.POLY_DIFF_SPACING)
    d.rect("poly", mxp_outer.left, snap(bridge_top - rules.POLY_WIDTH), mxp.right, bridge_top)
    column(mxp_outer, snap(bridge_top - rules.POLY_WIDTH), mxp_outer.bottom)
    column(mxp, mxn.top, mxp.bottom)
    dt_contact = d.poly_contact(beside(x_p.li.right, +1), band_low, poly_along="x")
    d.rect("li1", dt_n.li.left, dt_n.li.bottom, dt_n.li.right, dt_p.li.top)
    li_run(dt_contact.left, dt_n.li.right, dt_n.licons[-1].y)
    d.label("li1_label", "dt", dt_n.li.x, snap((band_low + band_high) / 2))

    # A: a poly leg under the dt wire to a contact left of it
    a_x = beside(dt_n.li.left, -1)
    a_y = max(wide_low, snap(dt_n.licons[-1].top + rules.LI_SPACING + LI_PAD_HALF))
    a_pad = d.poly_pad(a_x, a_y)
    a_leg_top = snap(a_pad.bottom + rules.POLY_WIDTH)
    d.rect("poly", a_pad.left, a_pad.bottom, ma.right, a_leg_top)
    column(ma, ma.top, a_leg_top)
    _, a_row = d.contact_pin("A", d.poly_contact(a_x, a_y), -1)

    # VGND at Mkt2: a leg from its left end down past the dt wire to a
    # contact on the ground rail, clear of A's pad
    leg_left, leg_right = mkt2.left, snap(mkt2.left + rules.POLY_WIDTH)
    if snap(a_pad.left - leg_right) < rules.POLY_SPACING:
        raise ValueError("Mkt2's leg comes too close to A's pad")
    vgnd_x = snap(leg_left + rules.POLY_WIDTH / 2)
    # The contact's npc keeps half the npc spacing from the cell's edge, which
    # also keeps its poly clear of the mirrored row's gates.
    vgnd_y = snap(t.vgnd_y + rules.NPC_SPACING / 2 + rules.NPC_LICON_ENCLOSURE + LICON / 2)
    vgnd_pad = d.poly_pad(vgnd_x, vgnd_y)
    d.rect("poly", leg_left, vgnd_pad.top, leg_right, mkt2.bottom)
    vgnd_li = d.poly_contact(vgnd_x, vgnd_y)
    d.rect("li1", vgnd_li.left, t.vgnd_y, vgnd_li.right, vgnd_li.top)

    # X at Mkt, whose pad keeps poly spacing from the leg and from A's pad
    mkt_bottom = snap(a_pad.top + rules.POLY_SPACING)
    x_y = snap(mkt_bottom + POLY_PAD_HALF)
    x_mkt_x = min(mkt.x, snap(leg_left - rules.POLY_SPACING - LICON / 2 - rules.POLY_LICON_ENCLOSURE))
    column(mkt, mkt_bottom, mkt.bottom)
    x_mkt = d.poly_contact(x_mkt_x, x_y)
    li_run(x_p.li.left, x_mkt.right, x_y)
    x_west = d.mcon(x_mkt_x, x_y)
    x_pin_x = max(x for x in d.tracks_x() if x <= x_n.li.right)
    d.pin("X", Rect(x_n.li.left, snap(a_row - rules.LI_WIDTH / 2), x_n.li.right, snap(a_row + rules.LI_WIDTH / 2)),
          x_pin_x, a_row)

    # rstb at Mpt and Mps1: one poly bridge below the PMOS row
    rstb_x = snap((mpt.right + mps1.left) / 2)
    rstb_pad = d.poly_pad(rstb_x, band_high)
    d.rect("poly", mpt.left, rstb_pad.bottom, mps1.right, rstb_pad.top)
    column(mpt, rstb_pad.bottom, mpt.bottom)
    column(mps1, rstb_pad.bottom, mps1.bottom)
    rstb_bridge = d.poly_contact(rstb_x, band_high, li_along="x")

    # st1: the drains meet below the rstb contact
    st1_top = snap(rstb_bridge.bottom - rules.LI_SPACING)
    st1_bottom = snap(st1_top - rules.LI_WIDTH)
    d.rect("li1", st1_n.li.left, st1_n.li.bottom, st1_n.li.right, st1_top)
    d.rect("li1", st1_n.li.left, st1_bottom, st1_p.li.right, st1_top)
    d.rect("li1", st1_p.li.left, st1_bottom, st1_p.li.right, st1_p.li.top)
    d.label("li1_label", "st1", snap((st1_n.li.x + st1_p.li.x) / 2), snap((st1_bottom + st1_top) / 2))

    # B at Mb and at the st1 refill: a contact right of the st1 wire, above
    # Mb, with Mfs1's column brought down beside it
    b_x = beside(st1_n.li.right, +1)
    b_y = max(a_y, above(mb))
    b_pad = d.poly_pad(b_x, b_y)
    d.rect("poly", mb.left, b_pad.bottom, max(b_pad.right, mfs1.right), b_pad.top)
    column(mb, mb.top, b_pad.bottom)
    column(mfs1, b_pad.bottom, mfs1.bottom)
    d.contact_pin("B", d.poly_contact(b_x, b_y), +1)

    # A at the st1 refill's Mfa: over met1 from A's contact, along the row of
    # that contact and up to one over Mb's wide diffusion
    mfa_x = snap(mr1.left - rules.POLY_SPACING - LICON / 2 - rules.POLY_LICON_ENCLOSURE)
    mfa_y = above(mb)
    column(mfa, d.poly_pad(mfa_x, mfa_y).bottom, mfa.bottom)
    d.poly_contact(mfa_x, mfa_y)
    a_west = d.mcon(a_x, a_y)
    a_east = d.mcon(mfa_x, mfa_y)
    d.rect("met1", a_west.left, a_west.bottom, a_east.right, a_west.top)
    d.rect("met1", a_east.left, a_west.bottom, a_east.right, a_east.top)

    # X at the Mr1/Mr3 column, its met1 run above A's
    x_nor_y = max(x_y, snap(b_pad.top + rules.POLY_SPACING + POLY_PAD_HALF))
    column(mr1, mr3.top, mr1.bottom)
    d.poly_contact(mr1.x, x_nor_y)
    x_east = d.mcon(mr1.x, x_nor_y)
    x_run = max(x_west.bottom, snap(a_east.top + rules.MET1_SPACING))
    d.rect("met1", x_west.left, x_run, x_east.right, max(x_west.top, snap(x_run + 2 * MCON_PAD_HALF)))
    d.rect("met1", x_east.left, min(x_run, x_east.bottom), x_east.right, max(x_west.top, x_east.top))

    # X_N at the Mr2/Mr4 column, whose halves are offset by the NOR's rstb contact
    # Its contact clears the wider diffusion of Mbn beyond the VGND region.
    xn_nor_x = beside(rstb_n.li.right, +1)
    xn_nor_y = above(mbn)
    xn_nor_pad = d.poly_pad(xn_nor_x, xn_nor_y, poly_along="x")
    xn_nor = d.poly_contact(xn_nor_x, xn_nor_y, poly_along="x")
    joint = snap(xn_nor_pad.top - rules.POLY_WIDTH)
    column(mr4, mr4.top, xn_nor_pad.top)
    column(mr2, joint, mr2.bottom)
    d.rect("poly", mr2.left, joint, mr4.right, xn_nor_pad.top)
    xn_west = d.mcon(xn_nor_x, xn_nor_y, met1_along="y")

    # rstb: NOR drains on li1, the Mpt/Mps1 bridge over met1, Mpf on li1
    rstb_bottom = snap(xn_nor.top + rules.LI_SPACING)
    rstb_top = snap(rstb_bottom + rules.LI_WIDTH)
    d.rect("li1", rstb_n.li.left, rstb_n.li.bottom, rstb_n.li.right, rstb_top)
    d.rect("li1", rstb_n.li.left, rstb_bottom, rstb_p.li.right, rstb_top)
    d.rect("li1", rstb_p.li.left, rstb_bottom, rstb_p.li.right, rstb_p.li.top)
    d.label("li1_label", "rstb", rstb_p.li.x, snap((rstb_top + band_high) / 2))
    rstb_y = max(band_high, snap(x_east.top + rules.MET1_SPACING + MCON_PAD_HALF))
    rstb_west = d.mcon(rstb_x, rstb_y)
    rstb_east = d.mcon(rstb_p.li.x, rstb_y)
    d.rect("met1", rstb_west.left, rstb_west.bottom, rstb_east.right, rstb_east.top)

    mpf_x = beside(df_p.li.left, -1)
    column(mpf, d.poly_pad(mpf_x, band_high, poly_along="x").bottom, mpf.bottom)
    mpf_contact = d.poly_contact(mpf_x, band_high, poly_along="x")
    li_run(rstb_p.li.left, mpf_contact.right, band_high)

    # B_N at Mbn, under Mpf's contact
    complement_low = max(above(mbn), above(man))
    column(mbn, mbn.top, d.poly_pad(mpf_x, complement_low, poly_along="x").top)
    _, b_n_row = d.contact_pin("B_N", d.poly_contact(mpf_x, complement_low, poly_along="x"), -1)

    # A_N at Man and X_N at Mkf, right of the df wire
    mkf_x = beside(df_n.li.right, +1)
    column(man, man.top, d.poly_pad(mkf_x, complement_low).top)
    a_n_contact = d.poly_contact(mkf_x, complement_low)
    d.contact_pin("A_N", a_n_contact, +1)
    column(mkf, d.poly_pad(mkf_x, wide_high).bottom, mkf.bottom)
    xn_mkf = d.poly_contact(mkf_x, wide_high)

    # X_N: Mkf and the PMOS drain on li1, and over met1 the NMOS drain and the
    # NOR column, clear of a router's mcon pad on the B_N and A_N pins
    xn_row = min(y for y in d.tracks_y() if y >= xn_mkf.y)
    xn_run = Rect(xn_mkf.left, snap(wide_high - LICON / 2), xn_p.li.right, snap(xn_row + rules.LI_WIDTH / 2))
    d.contact_pin("X_N", xn_run, +1)
    d.rect("li1", xn_p.li.left, xn_run.bottom, xn_p.li.right, xn_p.li.top)
    xn_top = d.mcon(xn_p.li.x, wide_high, met1_along="y")
    xn_low = snap(t.vgnd_y + t.met1_rail_width / 2 + rules.MET1_SPACING + MCON_PAD_HALF)
    d.rect("li1", xn_n.li.left, xn_n.li.bottom, xn_n.li.right, max(xn_n.li.top, snap(xn_low + LICON / 2)))
    xn_bottom = d.mcon(xn_n.li.x, xn_low)
    d.rect("met1", xn_bottom.left, xn_bottom.bottom, xn_top.right, xn_top.top)
    pin_pad_top = snap(b_n_row + LICON / 2 + rules.MET1_MCON_ENCLOSURE_ONE_DIRECTION)
    xn_y = snap(pin_pad_top + rules.MET1_SPACING + MCON_PAD_HALF)
    d.rect("met1", xn_west.left, xn_west.bottom, xn_west.right, snap(xn_y + MCON_PAD_HALF))
    d.rect("met1", xn_west.left, snap(xn_y - MCON_PAD_HALF), xn_top.right, snap(xn_y + MCON_PAD_HALF))

    # df: drains, and the inverter's fingers joined under X_N, contacted
    # between Mkf's pads as far right as its npc may come to the cell's side
    d.rect("li1", df_n.li.left, df_n.li.bottom, df_n.li.right, df_p.li.top)
    column(myp, myn.top, myp.bottom)
    df_x = snap(d.width - rules.NPC_SPACING - rules.NPC_LICON_ENCLOSURE - LICON / 2)
    df_y = snap((a_n_contact.top + xn_mkf.bottom) / 2)
    df_pad = d.poly_pad(df_x, df_y)
    bridge_top = snap(myp.bottom - rules.POLY_DIFF_SPACING)
    d.rect("poly", myp.left, snap(bridge_top - rules.POLY_WIDTH), myp_outer.right, bridge_top)
    column(myp_outer, df_pad.bottom, myp_outer.bottom)
    d.rect("poly", myp_outer.left, df_pad.bottom, df_pad.right, df_pad.top)
    df_contact = d.poly_contact(df_x, df_y)
    li_run(df_n.li.left, df_contact.right, df_y)
    d.label("li1_label", "df", df_n.li.x, df_y)

    Path(path).parent.mkdir(parents=True, exist_ok=True)
    d.write(path)


if __name__ == "__main__":
    if len(sys.argv) != 2:
        sys.exit(f"usage: {sys.argv[0]} OUTPUT.gds")
    draw(sys.argv[1])
