"""The one table of sky130 numbers that gruel uses.

Every value is in nanometres (the GDS database unit is 1 nm). Each rule carries its name as the kit's
KLayout deck ($PDK_ROOT/sky130A/libs.tech/klayout/drc/sky130A_mr.drc) or Magic tech file
($PDK_ROOT/sky130A/libs.tech/magic/sky130A.tech) prints it, and the file it was read from.
Nothing here is computed from another rule; the generators combine them.
"""

from __future__ import annotations

from dataclasses import dataclass

GRID = 5  # nm, manufacturing grid (x.1b in the KLayout deck)


def snap_up(v: int) -> int:
    return v + (-v) % GRID


def snap_down(v: int) -> int:
    return v - v % GRID
DBU_UM = 0.001  # um per database unit


@dataclass(frozen=True)
class Layer:
    name: str
    layer: int
    datatype: int


# GDS layer and datatype, as the KLayout deck reads them (input(...) / polygons(...)).
LAYERS = {
    "nwell": Layer("nwell", 64, 20),
    "diff": Layer("diff", 65, 20),
    "tap": Layer("tap", 65, 44),
    "poly": Layer("poly", 66, 20),
    "licon": Layer("licon", 66, 44),
    "npc": Layer("npc", 95, 20),
    "nsdm": Layer("nsdm", 93, 44),
    "psdm": Layer("psdm", 94, 20),
    "lvtn": Layer("lvtn", 125, 44),
    "li": Layer("li", 67, 20),
    "mcon": Layer("mcon", 67, 44),
    "met1": Layer("met1", 68, 20),
    "via": Layer("via", 68, 44),
    "met2": Layer("met2", 69, 20),
    "via2": Layer("via2", 69, 44),
    "met3": Layer("met3", 70, 20),
    "via3": Layer("via3", 70, 44),
    "met4": Layer("met4", 71, 20),
    "capm": Layer("capm", 89, 44),
    "poly_rs": Layer("poly_rs", 66, 13),
    "urpm": Layer("urpm", 79, 20),
}

# Text labels of ports: the label purpose (datatype 5) of each metal, as the kit's tech files map them.
LABELS = {
    "li": Layer("li.label", 67, 5),
    "met1": Layer("met1.label", 68, 5),
    "met2": Layer("met2.label", 69, 5),
    "met3": Layer("met3.label", 70, 5),
    "met4": Layer("met4.label", 71, 5),
}


@dataclass(frozen=True)
class Rule:
    name: str  # as printed by the deck that checks it
    nm: int
    what: str
    source: str  # "klayout" (sky130A_mr.drc) or "magic" (sky130A.tech)


def _r(name: str, nm: int, what: str, source: str) -> Rule:
    return Rule(name, nm, what, source)


RULES = {
    # diffusion and tap
    "diff_width": _r("difftap.1_a", 150, "min. diff width in periphery", "klayout"),
    "tap_width": _r("difftap.1_c", 150, "min. tap width in periphery", "klayout"),
    "difftap_space": _r("difftap.3", 270, "min. difftap spacing", "klayout"),
    # poly
    "poly_width": _r("poly.1a", 150, "min. poly width", "klayout"),
    "poly_space": _r("poly.2", 210, "min. poly spacing", "klayout"),
    "poly_diff_space": _r("poly.4", 75, "poly spacing to diffusion", "magic"),
    "diff_ext_gate": _r("poly.7", 250, "diffusion overhang of a transistor gate", "magic"),
    "poly_endcap": _r("poly.8", 130, "poly overhang of a transistor", "magic"),
    # licon (contact from diff, tap and poly to li)
    "licon_size": _r("licon.3", 170, "min. licon width (licon.1 in Magic: exact size)", "klayout"),
    "licon_space": _r("licon.2", 170, "min. licon spacing in periphery", "klayout"),
    "licon_diff_enc": _r("licon.5a", 40, "diffusion overlap of diffusion contact", "magic"),
    "licon_diff_enc1": _r("licon.5c", 60, "diffusion overlap of diffusion contact in one direction", "magic"),
    "licon_tap_enc1": _r("licon.7", 120, "tap overlap of tap contact in one direction", "magic"),
    "licon_poly_enc": _r("licon.8", 50, "poly overlap of poly contact", "magic"),
    "licon_poly_enc1": _r("licon.8a", 80, "poly overlap of poly contact in one direction", "magic"),
    "licon_gate_space": _r("licon.11", 55, "diffusion contact to gate", "magic"),
    "pc_diff_space": _r("licon.14", 190, "poly contact spacing to diffusion", "magic"),
    "pc_pdiff_space": _r("licon.9 + psdm.5a", 235, "poly contact spacing to p-diffusion", "magic"),
    "licon_npc_space": _r("licon.4", 90, "min. licon on diff spacing to npc in periphery", "klayout"),
    # npc around poly contacts (Magic's GDS writer grows it 100 nm around each poly contact)
    "npc_width": _r("npc.1", 270, "min. npc width", "klayout"),
    "npc_space": _r("npc.2", 270, "min. npc spacing", "klayout"),
    "npc_enc_pc": _r("npc grow", 100, "npc around a poly contact, as Magic's GDS writer draws it", "magic"),
    # implants
    "nsdm_width": _r("nsdm.2", 380, "min. nsdm width in periphery", "klayout"),
    "nsdm_space": _r("nsdm.1", 380, "min. nsdm spacing in periphery", "klayout"),
    "psdm_width": _r("psdm.2", 380, "min. psdm width in periphery", "klayout"),
    "psdm_space": _r("psdm.1", 380, "min. psdm spacing in periphery", "klayout"),
    "sdm_enc_diff": _r("psd.5a", 125, "implant enclosure of diffusion across a butted junction", "magic"),
    "lvtn_width": _r("lvtn.1a", 380, "min. lvtn width", "klayout"),
    "lvtn_space": _r("lvtn.2", 380, "min. lvtn spacing", "klayout"),
    "lvtn_enc_gate": _r("lvtn.4b", 180, "lvtn around a low-Vt gate, as Magic's GDS writer grows it", "magic"),
    "lvtn_fet_space": _r("lvtn.3a", 360, "min. spacing between a FET and lvtn", "magic"),
    # nwell
    "nwell_width": _r("nwell.1", 840, "min. nwell width", "klayout"),
    "nwell_space": _r("nwell.2a", 1270, "min. nwell spacing", "klayout"),
    "nwell_enc_pdiff": _r("diff/tap.8", 180, "nwell overlap of p-diffusion", "magic"),
    "nwell_enc_ntap": _r("diff/tap.10", 180, "nwell overlap of n-tap", "magic"),
    "nwell_ndiff_space": _r("diff/tap.9", 340, "n-diffusion spacing to nwell", "magic"),
    "nwell_ptap_space": _r("diff/tap.11", 130, "p-tap spacing to nwell", "magic"),
    # li
    "li_width": _r("li.1", 170, "min. li width", "klayout"),
    "li_space": _r("li.3", 170, "min. li spacing", "klayout"),
    "li_enc_licon1": _r("li.5", 80, "min. li enclosure of licon on 2 adjacent edges", "klayout"),
    "li_area": _r("li.6", 56100, "min. li area, in nm2 x 1000 (0.0561 um2)", "klayout"),
    # mcon (li to met1)
    "mcon_size": _r("ct.1_a", 170, "width of mcon (ct.1_b: also its maximum)", "klayout"),
    "mcon_space": _r("ct.2", 190, "min. mcon spacing", "klayout"),
    "m1_enc_mcon": _r("791_m1.4", 30, "min. m1 enclosure of mcon", "klayout"),
    "m1_enc_mcon1": _r("m1.5", 60, "min. m1 enclosure of mcon on 2 adjacent edges", "klayout"),
    # met1
    "m1_width": _r("m1.1", 140, "min. m1 width", "klayout"),
    "m1_space": _r("m1.2", 140, "min. m1 spacing", "klayout"),
    "m1_area": _r("m1.6", 83000, "min. m1 area, in nm2 x 1000 (0.083 um2)", "klayout"),
    # via (met1 to met2)
    "via_size": _r("via.1a_a", 150, "width of via (via.1a_b: also its maximum)", "klayout"),
    "via_space": _r("via.2", 170, "min. via spacing", "klayout"),
    "m1_enc_via": _r("via.4a", 55, "min. m1 enclosure of 0.15 um via", "klayout"),
    "m1_enc_via1": _r("via.5a", 85, "min. m1 enclosure of 0.15 um via on 2 adjacent edges", "klayout"),
    "m2_enc_via": _r("m2.4", 55, "min. m2 enclosure of via", "klayout"),
    "m2_enc_via1": _r("m2.5", 85, "min. m2 enclosure of via on 2 adjacent edges", "klayout"),
    # met2
    "m2_width": _r("m2.1", 140, "min. m2 width", "klayout"),
    "m2_space": _r("m2.2", 140, "min. m2 spacing", "klayout"),
    "m2_area": _r("m2.6", 67600, "min. m2 area, in nm2 x 1000 (0.0676 um2)", "klayout"),
    # via2, met3, via3, met4 and the MIM capacitor (capm on met3, via3 to a met4 top plate)
    "m3_width": _r("m3.1", 300, "min. m3 width", "klayout"),
    "m3_space": _r("m3.2", 300, "min. m3 spacing", "klayout"),
    "via2_size": _r("via2.1a_a", 200, "width of via2 (via2.1a_b: also its maximum)", "klayout"),
    "via3_size": _r("via3.1_a", 200, "width of via3 (via3.1_b: also its maximum)", "klayout"),
    "via3_space": _r("via3.2", 200, "min. via3 spacing", "klayout"),
    "m3_enc_via3": _r("via3.4", 60, "min. m3 enclosure of via3", "klayout"),
    "m4_enc_via3": _r("m4.3", 65, "min. m4 enclosure of via3", "klayout"),
    "m4_width": _r("m4.1", 300, "min. m4 width", "klayout"),
    "m4_space": _r("m4.2", 300, "min. m4 spacing", "klayout"),
    "capm_width": _r("capm.1", 1000, "min. capm width", "klayout"),
    "capm_space": _r("capm.2a", 840, "min. capm spacing", "klayout"),
    "m3_enc_capm": _r("capm.3", 140, "min. m3 enclosure of capm", "klayout"),
    "capm_enc_via3": _r("capm.4", 140, "min. capm enclosure of via3", "klayout"),
    "capm_m3_space": _r("capm.11", 500, "min. spacing of capm and met3 not overlapping capm", "klayout"),
    "capm_other_m3_space": _r("capm.11", 1340, "MiM cap spacing to unrelated metal3", "magic"),
    # xhigh_po resistor (Magic reads poly under urpm and poly_rs as the body, the rest of its poly as the heads)
    "res_licon_w": _r("licon.1b", 190, "width of a poly resistor contact (exact)", "magic"),
    "res_licon_l": _r("licon.1c", 2000, "length of a poly resistor contact (exact)", "magic"),
    "res_licon_space": _r("licon.2b", 520, "poly resistor contact spacing, as Magic's GDS writer places the slots "
                          "(the rule is 350)", "magic"),
    "res_head": _r("licon.1c + li.5", 2160, "poly contact extends poly resistor (xpc beyond the body)", "magic"),
    "res_id_over": _r("POLYRES grow", 80, "poly_rs into each head, to the contact's edge, as Magic's GDS writer "
                      "draws it", "magic"),
    "res_width": _r("P+ poly.1a", 350, "min. uhrpoly width (Magic's body: poly_rs less res_id_over at each end)",
                    "magic"),
    "res_space": _r("poly.2", 210, "distance between precision resistors", "magic"),
    "res_diff_space": _r("poly.9", 480, "xhrpoly/uhrpoly resistor spacing to diffusion", "magic"),
    "urpm_enc_res": _r("URPM grow", 200, "urpm around the resistor and its heads, as Magic's GDS writer grows it",
                       "magic"),
    "urpm_width": _r("urpm.1a", 1270, "min. urpm width", "klayout"),
    "npc_enc_res": _r("NPC grow", 95, "npc around a precision resistor and its heads, as Magic's GDS writer grows it",
                      "magic"),
    # latch-up (Magic's full rules)
    "lu_ptap_dist": _r("LU.2", 15000, "n-diffusion distance to a p-tap must be under this", "magic"),
    "lu_ntap_dist": _r("LU.3", 15000, "p-diffusion distance to an n-tap must be under this", "magic"),
}


def rule(key: str) -> int:
    """The value of a rule in nm."""
    return RULES[key].nm


@dataclass(frozen=True)
class Model:
    """A device the kit has an ngspice model for, with the size range of its model bins (um)."""

    name: str  # gruel's short name
    spice: str  # the kit's subcircuit name
    kind: str  # "nmos", "pmos", "mim" or "res"
    w_min: float
    w_max: float
    l_min: float
    l_max: float
    lvtn: bool = False  # a low-Vt device: the tiler draws lvtn over its gates
    widths: tuple[float, ...] = ()  # a device drawn only in these widths (um)


# MOS size ranges read from the lmin/lmax/wmin/wmax of the model bins in
# $PDK_ROOT/sky130A/libs.tech/combined/continuous/models_fet.spice.
MODELS = {
    "nfet_01v8_lvt": Model("nfet_01v8_lvt", "sky130_fd_pr__nfet_01v8_lvt", "nmos", 0.42, 1000.0, 0.15, 20.0, lvtn=True),
    "pfet_01v8_lvt": Model("pfet_01v8_lvt", "sky130_fd_pr__pfet_01v8_lvt", "pmos", 0.42, 1000.0, 0.35, 20.0, lvtn=True),
    "nfet_01v8": Model("nfet_01v8", "sky130_fd_pr__nfet_01v8", "nmos", 0.42, 1000.0, 0.15, 20.0),
    "pfet_01v8": Model("pfet_01v8", "sky130_fd_pr__pfet_01v8", "pmos", 0.42, 1000.0, 0.15, 20.0),
    # the MIM capacitor: w and l of the capm plate, from 2 to 30 um as the kit's device generator
    # ($PDK_ROOT/sky130A/libs.tech/magic/sky130A.tcl, sky130_fd_pr__cap_mim_m3_1_defaults) allows
    "cap_mim_m3_1": Model("cap_mim_m3_1", "sky130_fd_pr__cap_mim_m3_1", "mim", 2.0, 30.0, 2.0, 30.0),
    # The 2 kohm/sq poly resistor has no model bins. Its widths are the generator's fixed ones
    # (sky130_fd_pr__res_xhigh_po_0p35 to _5p73 in sky130A.tcl). The generator's lmin of 0.5 um leaves
    # Magic a body of 0.34 um, which its P+ poly.1a refuses, so l starts at 0.51 um here. The generator
    # sets no largest l, so the 1000 um is ours.
    "res_xhigh_po": Model("res_xhigh_po", "sky130_fd_pr__res_xhigh_po", "res", 0.35, 5.73, 0.51, 1000.0,
                          widths=(0.35, 0.69, 1.41, 2.85, 5.73)),
}
