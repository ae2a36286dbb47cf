# sram6t bitcell tile for SG13G2, drawn from a sizing file

import sys

from common import RULE, Tile, bit_line, centred_cut, main, ntap, ntap_reach, ports, ptap, rails, read_sizing

SIZES = ("w_inv_n", "l_inv_n", "w_inv_p", "l_inv_p", "w_access", "l_access")


def build(sizing):
    tile = Tile("sram6t")
    size = read_sizing(sizing, SIZES)
    w_inv_n, l_inv_n = size["w_inv_n"], size["l_inv_n"]
    w_inv_p, l_inv_p = size["w_inv_p"], size["l_inv_p"]
    w_access, l_access = size["w_access"], size["l_access"]
    cut = RULE["cut"]
    half = cut // 2
    end = RULE["m1_end"]

    # columns bl q vss qb blb, the pfet row on the middle three; vss and
    # vdd run out of the rows to ties on the edges
    nrow = [("col", 1, "bl", "cut"), ("gate", 1, "al", w_access, l_access), ("col", 2, "q", "cut"),
            ("gate", 2, "na", w_inv_n, l_inv_n), ("col", 3, "vss", "stem"),
            ("gate", 3, "nb", w_inv_n, l_inv_n), ("col", 4, "qb", "cut"),
            ("gate", 4, "ar", w_access, l_access), ("col", 5, "blb", "cut")]
    prow = [("col", 2, "q", "cut"), ("gate", 2, "pa", w_inv_p, l_inv_p), ("col", 3, "vdd", "stem"),
            ("gate", 3, "pb", w_inv_p, l_inv_p), ("col", 4, "qb", "cut")]
    width = tile.place_columns([nrow, prow])
    ncx, pcx = tile.row_cx
    through = min(l_inv_n, l_inv_p)

    # Heights, bottom up: word line contacts and track, nfet row, the q
    # contact on the nb/pb gate, pfet row, the qb contact on the na/pa gate.
    # vss and vdd leave the rows as diffusion stems that turn into the ties
    # under the rails, so the bands above and below the rows are free for
    # the word line and the qb route on Metal1.
    rail = RULE["rail_half"]
    wl_y0 = rail + RULE["m1_space"]
    n_bottom = wl_y0 + cut + RULE["pc_activ"]
    n_gate_top = n_bottom + max(w_access, w_inv_n)
    n_top = max(n_gate_top, n_bottom + 2 * RULE["cut_activ"] + cut)
    q_y0 = n_top + RULE["pc_activ"]
    p_height = max(w_inv_p, 2 * RULE["cut_activ"] + cut)
    p_bottom = max(n_top + RULE["well_ndiff"] + RULE["well_pdiff"],
                   q_y0 + cut + RULE["pc_activ"],
                   n_gate_top + RULE["psd_ngate"] + RULE["psd_pgate"] + w_inv_p - p_height,
                   n_top + RULE["psd_ndiff"] + RULE["psd_pdiff"])
    p_top = p_bottom + p_height
    qb_y0 = p_top + RULE["pc_activ"]
    height = qb_y0 + cut + RULE["m1_space"] + rail

    # rows
    ptap_edge = n_bottom - RULE["psd_ngate"]
    ntap_edge = p_top + RULE["psd_pgate"]
    ncut = tile.row("n", n_bottom, "up", nrow, ncx, stems={3: ptap_edge})
    pcut = tile.row("p", p_top, "down", prow, pcx, stems={3: ntap_edge})
    yn = ncut[2]
    yp = pcut[2]

    # inverter gates run through from row to row
    for lower, upper in (("na", "pa"), ("nb", "pb")):
        x = tile.placed[lower]["x"]
        tile.rect("poly", x, tile.placed[lower]["y1"], x + through, tile.placed[upper]["y0"])

    # word line: contacts under the access gates, on the track
    for device in ("al", "ar"):
        p = tile.placed[device]
        x0 = centred_cut(p["x"], p["length"])
        tile.poly_contact(x0, wl_y0)
        tile.rect("poly", p["x"], wl_y0, p["x"] + p["length"], p["y0"])
    wl_y = wl_y0 + half
    tile.track(width, wl_y)

    # q onto the nb/pb gate between the rows, on a Metal1 jog from the q column
    x = tile.placed["nb"]["x"]
    q_x0 = centred_cut(x, through)
    tile.poly_contact(q_x0, q_y0)
    jog_right = q_x0 + cut + end
    tile.rect("m1", ncx[2] - half - end, q_y0, jog_right, q_y0 + cut)

    # qb runs up right of the jog, then over the pfet row to the na/pa gate.
    # The contact on that gate moves left until its poly pad keeps the poly
    # space from the n-tap's diffusion, and its cut keeps Cnt.e from the stem.
    qb_x = max(ncx[4], pcx[4], jog_right + RULE["m1_space"] + half)
    x = tile.placed["pa"]["x"]
    ntap_left = pcx[3] - RULE["cut_activ"] - half
    qb_x0 = min(centred_cut(x, l_inv_p),
                ntap_left - RULE["poly_activ"] - RULE["cut_poly"] - cut,
                pcx[3] - RULE["activ_width"] // 2 - RULE["pc_activ"] - cut)
    tile.poly_contact(qb_x0, qb_y0)
    tile.rect("poly", x, p_top, x + l_inv_p, qb_y0 + cut // 2)
    tile.rect("m1", qb_x0 - end, qb_y0, qb_x + half, qb_y0 + cut)

    # q and qb from row to row: contact pads, then q up the left of the jog
    # and qb up its right
    for column in (2, 4):
        for x, y in ((ncx[column], yn), (pcx[column], yp)):
            tile.rect("m1", x - half - end, y - half, x + half + end, y + half)
    tile.rect("m1", ncx[2] - half, yn, ncx[2] + half, q_y0 + cut)
    tile.rect("m1", pcx[2] - half, q_y0, pcx[2] + half, yp)
    tile.rect("m1", min(ncx[2], pcx[2]) - half, q_y0, max(ncx[2], pcx[2]) + half, q_y0 + cut)
    tile.rect("m1", ncx[4] - half, yn - half, qb_x + half, yn + half)
    tile.rect("m1", pcx[4] - half, yp - half, qb_x + half, yp + half)
    tile.rect("m1", qb_x - half, yn - half, qb_x + half, qb_y0 + cut)

    # bit lines: contact pads strapped up to a via
    for column in (1, 5):
        bit_line(tile, ncx[column], yn, height)

    # supplies and ties
    rails(tile, width, height)
    ptap(tile, ncx[3], ptap_edge)
    ntap(tile, pcx[3], ntap_edge, height)
    well_bottom = n_top + RULE["well_ndiff"]
    tile.rect("nwell", 0, well_bottom, width, height + ntap_reach())
    psd_bottom = max(n_gate_top + RULE["psd_ngate"], n_top + RULE["psd_ndiff"])
    tile.rect("psd", 0, psd_bottom, width, ntap_edge)

    # ports and storage nodes
    ports(tile, width, height, {"bl": ncx[1], "blb": ncx[5]}, {"wl": wl_y})
    tile.label("q", "m1", ncx[2], q_y0 + half)
    tile.label("qb", "m1", qb_x, q_y0 + half)
    return tile, (width, height)


if __name__ == "__main__":
    sys.exit(main("sram6t", build))
