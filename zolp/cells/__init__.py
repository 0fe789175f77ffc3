# ------------------------------------------------------------------------------
# __init__.py  Cell registry of the zolp library
# ------------------------------------------------------------------------------

from zolp.cells import completion, control, dand2, delay, logic, row

CELLS = {
    "zolp_tap":     row.tap,
    "zolp_fill_1":  lambda layout: row.fill(layout, 1),
    "zolp_fill_2":  lambda layout: row.fill(layout, 2),
    "zolp_fill_4":  lambda layout: row.fill(layout, 4),
    "zolp_fill_8":  lambda layout: row.fill(layout, 8),
    "zolp_tiehi":   logic.tiehi,
    "zolp_tielo":   logic.tielo,
    "zolp_inv_1":   logic.inv_1,
    "zolp_buf_2":   logic.buf_2,
    "zolp_dand2_1":   dand2.dand2_1,
    "zolp_dand2la_1": dand2.dand2la_1,
    "zolp_or2_1":     completion.or2_1,
    "zolp_c2_1":      completion.c2_1,
    "zolp_c2_2":      completion.c2_2,
    "zolp_ac2_1":     control.ac2_1,
    "zolp_nand2_1":   control.nand2_1,
    "zolp_nand3_1":   control.nand3_1,
    "zolp_dly4_1":    delay.dly4_1,
    "zolp_c2s_1":     control.c2s_1,
    "zolp_c2s_2":     control.c2s_2,
}
