# ------------------------------------------------------------------------------
# nunrc_switches.py  drawing of nunrc_switch and nunrc_bw_switch
# ------------------------------------------------------------------------------
import os
import sys

from nunrc_core import (ROW_GAP, WELL_GAP, Sheet, check, deep_well_rows, finish, mos_table,
                        single, stack_rows, write)

# ------------------------------------------------------------------------------
# Devices
# ------------------------------------------------------------------------------
# Series NMOS fingers stay at 10 um. The models raise the threshold of narrow
# fingers, and XMN_PASS in 2.5 um fingers measured 10.1 kOhm at slow against
# 5.3 kOhm in 10 um fingers.
# name       type  drain   gate    source  body    W       L      nf
SWITCH_MOS = """
XMI_N        n     ENB     EN      VSSA    VSSA    0.42    0.15   1
XMG_N1       n     ENG     ENB     NSTACK  VSSA    0.42    16     1
XMG_N2       n     NSTACK  ENB     VSSA    VSSA    0.42    16     1
XMN_PASS     n     A       ENG     B       VSSA    20      0.15   2
XMI_P1       p     ENB     EN      PSTACK  VDDA    0.42    8      1
XMI_P2       p     PSTACK  EN      VDDA    VDDA    0.42    8      1
XMG_P        p     ENG     ENB     VDDA    VDDA    0.84    0.15   1
XMP_PASS     p     A       ENB     B       VDDA    10      0.35   1
"""

BW_SWITCH_MOS = """
XMI_N        n     BWB     BW      VSSA    VSSA    0.42    0.15   1
XMG_N        n     BWG     BWB     VSSA    VSSA    0.84    0.15   1
XMW_OFF      n     PW      BWB     VSSA    VSSA    0.42    1      1
XMD_N        n     CX      BWB     OUT     VSSA    4       0.15   1
XMS_N        n     VG      BWG     CX      PW      100     0.15   10
XMW_ON       n     PW      BWG     VG      PW      0.42    1      1
XMI_P        p     BWB     BW      VDDA    VDDA    0.84    0.35   1
XMG_P        p     BWG     BWB     VDDA    VDDA    1.68    0.35   1
XMD_P        p     CX      BWG     OUT     VDDA    8       0.15   1
XMS_P        p     VG      BWB     CX      VDDA    20      0.15   2
"""

SWITCH_PORTS    = "A B EN VDDA VSSA"
BW_SWITCH_PORTS = "VG CX OUT BW VDDA VSSA"
# spines nearest the rows
SWITCH_NEAR     = ("A", "B")
BW_SWITCH_NEAR  = ("VG", "CX", "PW")


# ------------------------------------------------------------------------------
# Cells
# ------------------------------------------------------------------------------
def switch(layout):
    sheet = Sheet(layout, "nunrc_switch")
    mos = mos_table(SWITCH_MOS)

    def singles(*names):
        return [single(mos[name]) for name in names]

    # pass pair in adjacent rows, nearest the A and B spines
    right, low, y = stack_rows(sheet, [
        ("n", "VSSA", singles("XMI_N", "XMG_N1")),
        ("n", "VSSA", singles("XMN_PASS", "XMG_N2")),
        ("p", "VDDA", singles("XMP_PASS", "XMG_P")),
        ("p", "VDDA", singles("XMI_P1", "XMI_P2")),
    ], 0, 0)
    finish(sheet, SWITCH_PORTS.split(), SWITCH_NEAR)
    check(sheet, mos)
    return sheet.cell


def bw_switch(layout):
    sheet = Sheet(layout, "nunrc_bw_switch")
    mos = mos_table(BW_SWITCH_MOS)

    def singles(*names):
        return [single(mos[name]) for name in names]

    right, low, y = stack_rows(sheet, [
        ("n", "VSSA", singles("XMI_N", "XMG_N", "XMW_OFF", "XMD_N")),
    ], 0, 0)

    # XMW_OFF stays outside PW, because its VSSA source would forward-bias the well.
    right, low, y = deep_well_rows(sheet, "PW", [singles("XMS_N", "XMW_ON")], 0, y + ROW_GAP, "VDDA")
    right, low, y = stack_rows(sheet, [
        ("p", "VDDA", singles("XMS_P", "XMD_P", "XMI_P", "XMG_P")),
    ], 0, y + WELL_GAP)
    finish(sheet, BW_SWITCH_PORTS.split(), BW_SWITCH_NEAR)
    check(sheet, mos)
    return sheet.cell


if __name__ == "__main__":
    folder = sys.argv[1] if len(sys.argv) > 1 else "build/gds"
    write(switch, os.path.join(folder, "nunrc_switch.gds"))
    write(bw_switch, os.path.join(folder, "nunrc_bw_switch.gds"))
