from isoplate import models, tech
from isoplate.layout import Drawn
from isoplate.spice import size_text
from isoplate.via import cut_line


def mos(kind, w, l, nf=1, name="1", kit="sky130"):
    """nfet_01v8 or pfet_01v8 of total width w and length l (um) in nf fingers that share diffusion.

    Gates run vertically and are strapped above the diffusion on poly, licon and li1, with the
    gate pin (G) on met1 above the first source. Sources and drains rise on met1 to a source rail
    below (S) and a drain rail above (D). The body is left to a guard ring.
    """
    tech.check_kit(kit)
    short = tech.device_name(kind)
    if not isinstance(nf, int) or isinstance(nf, bool) or nf < 1:
        raise ValueError(f"nf = {nf!r}: the number of fingers must be a whole number of at least 1")
    if w < 0 or l < 0:
        raise ValueError(f"{short} w = {w}, l = {l} um: negative size")
    tech.on_grid("w", w)
    tech.on_grid("l", l)
    finger = w / nf
    tech.on_grid(f"finger width w/nf ({size_text(w)}/{nf})", round(finger, 6))
    tech.at_least("finger width w/nf", finger, "difftap.2")
    tech.at_least("l", l, "poly.1a")
    models.check_size(short, w, l, nf)

    W = tech.dbu(finger)
    L = tech.dbu(l)
    licon = tech.dbu(tech.rule("licon.1"))
    to_gate = tech.dbu(max(tech.rule("licon.11"), tech.rule("licon.5c")))
    sd = licon + 2 * to_gate
    pitch = sd + L
    length = nf * pitch + sd
    doped = "psdm" if short.startswith("p") else "nsdm"
    drawn = Drawn()

    # DIFFUSION AND GATES
    drawn.add("diff", 0, 0, length, W)
    implant = tech.dbu(tech.rule("nsd.5a"))
    drawn.add(doped, -implant, -implant, length + implant, W + implant)

    # SOURCE AND DRAIN CONTACTS
    mcon = tech.dbu(tech.rule("ct.1"))
    m1_side = tech.dbu(tech.rule("m1.4"))
    m1_end = tech.dbu(tech.rule("m1.5"))
    li_end = tech.dbu(tech.rule("li.5"))
    strips = []
    li_top = W
    for index in range(nf + 1):
        left = index * pitch + to_gate
        first, last = cut_line(drawn, "licon", 0, W, left, tech.dbu(tech.rule("licon.5a")), True)
        li_bottom = min(0, first - li_end)
        column_top = max(W, last + li_end)
        li_top = max(li_top, column_top)
        drawn.add("li1", left, li_bottom, left + licon, column_top)
        low, high = cut_line(drawn, "mcon", li_bottom, column_top, left, 0, True)
        strips.append((left - m1_side, low - m1_end, left + mcon + m1_side, high + m1_end))
    strip_top = max(strip[3] for strip in strips)

    # GATE STRAP
    poly_licon_bottom = tech.snap_up(max(
        W + tech.dbu(tech.rule("licon.9" if doped == "psdm" else "licon.14")),
        li_top + tech.dbu(tech.rule("li.3")) + li_end,
        strip_top + tech.dbu(tech.rule("m1.2")) + m1_end,
    ))
    bar_bottom = poly_licon_bottom - tech.dbu(tech.rule("licon.8a"))
    bar_top = poly_licon_bottom + licon + tech.dbu(tech.rule("licon.8a"))
    endcap = tech.dbu(tech.rule("poly.8"))
    for index in range(nf):
        left = index * pitch + sd
        drawn.add("poly", left, -endcap, left + L, bar_top)
    drawn.add("poly", 0, bar_bottom, length, bar_top)
    first, last = cut_line(drawn, "licon", 0, length, poly_licon_bottom, tech.dbu(tech.rule("licon.8")), False)
    npc = tech.dbu(tech.rule("licon.15"))
    drawn.add("npc", first - npc, poly_licon_bottom - npc, last + npc, poly_licon_bottom + licon + npc)
    drawn.add("li1", 0, bar_bottom, length, bar_top)

    # gate pin above the first source, clear of the first drain strip
    pad_left = to_gate - m1_end
    pad = (pad_left, poly_licon_bottom - m1_end, pad_left + mcon + 2 * m1_end, poly_licon_bottom + mcon + m1_end)
    drawn.add("mcon", to_gate, poly_licon_bottom, to_gate + mcon, poly_licon_bottom + mcon)
    drawn.pin("G", "met1", drawn.add("met1", *pad))

    # RAILS
    rail = licon + 2 * m1_side
    space = tech.dbu(tech.rule("m1.2"))
    source_top = min(strip[1] for strip in strips) - space
    drain_bottom = pad[3] + space
    sources = strips[0::2]
    drains = strips[1::2]
    for left, bottom, right, top in sources:
        drawn.add("met1", left, source_top - rail, right, top)
    for left, bottom, right, top in drains:
        drawn.add("met1", left, bottom, right, drain_bottom + rail)
    drawn.pin("S", "met1", drawn.add("met1", sources[0][0], source_top - rail, sources[-1][2], source_top))
    drawn.pin("D", "met1", drawn.add("met1", drains[0][0], drain_bottom, drains[-1][2], drain_bottom + rail))

    if doped == "psdm":
        well = tech.dbu(tech.rule("difftap.8"))
        box = drawn.bbox().enlarged(well, well)
        grow = max(0, tech.dbu(tech.rule("nwell.1")) - box.height())
        drawn.add("nwell", box.left, box.bottom - grow, box.right, box.top)

    drawn.spice = f"XM{name} D G S B sky130_fd_pr__{short} w={size_text(w)} l={size_text(l)} nf={nf}"
    return drawn
