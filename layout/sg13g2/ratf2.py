# ratf2 bitcell tile for SG13G2, drawn from a sizing file

import sys

from common import (GRID, RULE, Tile, centred_cut, m2_line, main, ntap, ntap_reach, ports, ptap,
                    rails, read_sizing, snap, via_block)

SIZES = ("w_inv_n", "l_inv_n", "w_inv_p", "l_inv_p", "w_sw_n", "l_sw_n", "w_sw_p", "l_sw_p",
         "w_access", "l_access")
ALONE = {"sna": ("w_sw_n", "l_sw_n"), "snb": ("w_sw_n", "l_sw_n"),
         "spa": ("w_sw_p", "l_sw_p"), "spb": ("w_sw_p", "l_sw_p")}


def build(sizing):
    tile = Tile("ratf2")
    size = read_sizing(sizing, SIZES, ALONE)
    w_inv_n, l_inv_n = size["w_inv_n"], size["l_inv_n"]
    w_inv_p, l_inv_p = size["w_inv_p"], size["l_inv_p"]
    w_access, l_access = size["w_access"], size["l_access"]
    cut = RULE["cut"]
    half = cut // 2
    end = RULE["m1_end"]
    space = RULE["m1_space"]
    region = 2 * RULE["cut_activ"] + cut

    # columns as in sram6t; the pfet row carries the pfet switches at its
    # ends, and the nfet switches sit in short rows under the end columns
    nrow = [("col", 1, "bl", "cut"), ("gate", 1, "al", w_access, l_access), ("col", 2, "q", "cut"),
            ("gate", 2, "na", w_inv_n, l_inv_n), ("col", 3, "vss", "stem"),
            ("gate", 3, "nb", w_inv_n, l_inv_n), ("col", 4, "qb", "cut"),
            ("gate", 4, "ar", w_access, l_access), ("col", 5, "blb", "cut")]
    prow = [("col", 1, "xpb", "cut"), ("gate", 1, "spb", size["w_spb"], size["l_spb"]),
            ("col", 2, "q", "cut"), ("gate", 2, "pa", w_inv_p, l_inv_p), ("col", 3, "vdd", "stem"),
            ("gate", 3, "pb", w_inv_p, l_inv_p), ("col", 4, "qb", "cut"),
            ("gate", 4, "spa", size["w_spa"], size["l_spa"]), ("col", 5, "xpa", "cut")]
    left = [("col", 1, "xnb", "cut"), ("gate", 1, "snb", size["w_snb"], size["l_snb"]), ("col", 2, "q", "cut")]
    right = [("col", 4, "qb", "cut"), ("gate", 4, "sna", size["w_sna"], size["l_sna"]), ("col", 5, "xna", "cut")]
    width = tile.place_columns([nrow, prow, left, right])
    ncx, pcx, lcx, rcx = tile.row_cx

    # Heights, bottom up: rl track, nfet switch rows, the xnb and xna
    # routes, nfet row, word line and rlb tracks, pfet row, the xpb and xpa
    # routes. Every contact sits at the base of its row, and q and qb run on
    # Metal2 from the switch rows to the pfet row, over the routes and
    # tracks. Each via stands on a Metal1 block that fills the band between
    # its neighbours on Metal1.
    rail = RULE["rail_half"]
    rl_y0 = rail + space
    s_bottom = rl_y0 + cut + RULE["pc_activ"]
    s_top = s_bottom + max(size["w_sna"], size["w_snb"], region)
    s_cut = s_bottom + region // 2
    via_reach = RULE["via"] // 2 + RULE["via_m1"]
    xnb_y0 = max(s_top + RULE["pc_activ"], s_cut + via_reach + space)
    xna_y0 = xnb_y0 + cut + space
    n_bottom = max(xna_y0 + cut + RULE["pc_activ"], xna_y0 + cut + space + via_reach - region // 2)
    n_gate_top = n_bottom + max(w_access, w_inv_n)
    n_top = max(n_gate_top, n_bottom + region)
    n_cut = n_bottom + region // 2
    # The bit-line blocks lean to the tile's edges and the q and qb blocks
    # to the middle; where the columns are close, the band grows taller
    # so that the blocks are narrow enough to keep M1.b.
    reach = RULE["via"] // 2 + RULE["via_m1_end"]
    fit = min(ncx[2] - reach - space - space // 2, width - space // 2 - space - reach - ncx[4],
              (ncx[4] - ncx[2] + 2 * reach - space) // 2)
    band = GRID * -(-RULE["m1_area"] // (GRID * fit))
    wl_y0 = max(n_top + RULE["pc_activ"], n_cut + via_reach + space, xna_y0 + cut + space + band + space)
    # The rlb contacts sit over the word-line ones at the same gate
    # positions, so their poly pads keep the poly space in y.
    rlb_y0 = wl_y0 + cut + 2 * RULE["cut_poly"] + RULE["poly_space"]
    p_widths = (size["w_spa"], size["w_spb"], w_inv_p)
    p_height = max(max(p_widths), region)
    p_bottom = max(rlb_y0 + cut + RULE["pc_activ"],
                   rlb_y0 + cut + space + via_reach - region // 2,
                   n_top + RULE["well_ndiff"] + RULE["well_pdiff"],
                   n_gate_top + RULE["psd_ngate"] + RULE["psd_pgate"] + max(p_widths) - p_height,
                   n_top + RULE["psd_ndiff"] + RULE["psd_pdiff"])
    p_top = p_bottom + p_height
    p_cut = p_top - region // 2
    xpb_y0 = max(p_top + RULE["pc_activ"], p_cut + via_reach + space)
    xpa_y0 = xpb_y0 + cut + space
    height = xpa_y0 + cut + space + rail

    # rows; the vss stem turns p+ under the switch rows, so that the
    # p-tap's pSD keeps pSD.d from their diffusion
    ptap_edge = min(n_bottom - RULE["psd_ngate"], s_bottom - RULE["psd_ndiff"])
    ntap_edge = p_top + RULE["psd_pgate"]
    ncut = tile.row("n", n_bottom, "up", nrow, ncx, stems={3: ptap_edge})
    tile.row("p", p_top, "down", prow, pcx, stems={3: ntap_edge})
    tile.row("n", s_bottom, "up", left, lcx)
    tile.row("n", s_bottom, "up", right, rcx)

    # word line, rl and rlb: contacts on the gates of their rows, on tracks
    for device, y0 in (("al", wl_y0), ("ar", wl_y0), ("spb", rlb_y0), ("spa", rlb_y0),
                       ("snb", rl_y0), ("sna", rl_y0)):
        p = tile.placed[device]
        tile.poly_contact(centred_cut(p["x"], p["length"]), y0)
        if y0 > p["y1"]:
            tile.rect("poly", p["x"], p["y1"], p["x"] + p["length"], y0 + half)
        else:
            tile.rect("poly", p["x"], y0 + half, p["x"] + p["length"], p["y0"])
    for y0 in (rl_y0, wl_y0, rlb_y0):
        tile.track(width, y0 + half)

    # Gate routes. Each inverter gate takes a contact beside the supply
    # stem, moved outwards until its cut keeps Cnt.e from the stem, and on
    # the pa gate also until its pad keeps the poly space from the n-tap.
    stem = RULE["activ_width"] // 2 + RULE["pc_activ"]
    ntap_clear = RULE["cut_activ"] + half + RULE["poly_activ"] + RULE["cut_poly"]
    routes = {}
    for device, y0, column, contact, far in (("nb", xnb_y0, 1, (lcx[1], s_cut), ncx[3] + stem),
                                             ("na", xna_y0, 5, (rcx[5], s_cut), ncx[3] - stem),
                                             ("pb", xpb_y0, 1, (pcx[1], p_cut), pcx[3] + stem),
                                             ("pa", xpa_y0, 5, (pcx[5], p_cut),
                                              min(pcx[3] - stem, pcx[3] - ntap_clear))):
        p = tile.placed[device]
        x0 = centred_cut(p["x"], p["length"])
        x0 = max(x0, far) if column == 1 else min(x0, far - cut)
        tile.poly_contact(x0, y0)
        if y0 > p["y1"]:
            tile.rect("poly", p["x"], p["y1"], p["x"] + p["length"], y0 + half)
        else:
            tile.rect("poly", p["x"], y0 + half, p["x"] + p["length"], p["y0"])
        x, y = contact
        tile.rect("m1", x - half - end, y - half, x + half + end, y + half)
        tile.rect("m1", x - half, min(y, y0) - half, x + half, max(y, y0 + cut))
        if column == 1:
            tile.rect("m1", x - half, y0, x0 + cut + end, y0 + cut)
        else:
            tile.rect("m1", x0 - end, y0, x + half, y0 + cut)
        routes[device] = snap((x + x0) / 2)

    # q and qb on Metal2, with vias on blocks in the switch, nfet and pfet rows
    bands = {"s": (rl_y0 + cut + space, xnb_y0 - space), "n": (xna_y0 + cut + space, wl_y0 - space),
             "p": (rlb_y0 + cut + space, xpb_y0 - space)}
    for columns, lean in (((lcx[2], ncx[2], pcx[2]), 1), ((rcx[4], ncx[4], pcx[4]), -1)):
        for x, y, band in zip(columns, (s_cut, n_cut, p_cut), "snp"):
            via_block(tile, x, y, *bands[band], lean)
        reach = RULE["via"] // 2 + RULE["via_m2_end"]
        m2_line(tile, columns, s_cut - reach, p_cut + reach)

    # bit lines, their blocks kept half the Metal1 space from the edges
    for column, lean, limit in ((1, -1, space // 2), (5, 1, width - space // 2)):
        via_block(tile, ncx[column], n_cut, *bands["n"], lean, limit)
        m2_line(tile, [ncx[column]], 0, height)

    # supplies and ties
    rails(tile, width, height)
    ptap(tile, ncx[3], ptap_edge)
    ntap(tile, pcx[3], ntap_edge, height)
    p_left = pcx[1] - region // 2
    p_right = pcx[5] + region // 2
    reach_left = max(0, RULE["well_pdiff"] - p_left)
    reach_right = max(0, p_right + RULE["well_pdiff"] - width)
    tile.rect("nwell", -reach_left, n_top + RULE["well_ndiff"], width + reach_right, height + ntap_reach())
    psd_bottom = max(n_gate_top + RULE["psd_ngate"], n_top + RULE["psd_ndiff"])
    tile.rect("psd", min(0, p_left - RULE["psd_pdiff"]), psd_bottom,
              max(width, p_right + RULE["psd_pdiff"]), ntap_edge)

    # ports and storage nodes
    ports(tile, width, height, {"bl": ncx[1], "blb": ncx[5]},
          {"wl": wl_y0 + half, "rl": rl_y0 + half, "rlb": rlb_y0 + half})
    tile.label("q", "m1", ncx[2], n_cut)
    tile.label("qb", "m1", ncx[4], n_cut)
    for node, device, y0 in (("xnb", "nb", xnb_y0), ("xna", "na", xna_y0),
                             ("xpb", "pb", xpb_y0), ("xpa", "pa", xpa_y0)):
        tile.label(node, "m1", routes[device], y0 + half)
    return tile, (width, height)


if __name__ == "__main__":
    sys.exit(main("ratf2", build))
