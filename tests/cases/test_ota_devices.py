"""OTA devices picked by their nets, in a schematic and in a renumbered extracted netlist."""

import pytest

import ota_devices

OTA = """
.subckt ota inp inn out ibias pd pd_b vdda vssa
XMNdio ibias ibias vssa vssa sg13_hv_nmos w=4u l=2u ng=2 m=1
XMNtail tail ibias vssa vssa sg13_hv_nmos w=16u l=2u ng=8 m=1
XMNin1 fold1 inp tail vssa sg13_hv_nmos w=80u l=1u ng=16 m=1
XMNin2 fold2 inn tail vssa sg13_hv_nmos w=80u l=1u ng=16 m=1
XMPtop1 fold1 vbp vdda vdda sg13_hv_pmos w=28u l=4u ng=7 m=1
XMPtop2 fold2 vbp vdda vdda sg13_hv_pmos w=28u l=4u ng=7 m=1
XMPcas2 out vbpc fold2 vdda sg13_hv_pmos w=14u l=0.45u ng=2 m=1
XRbp vbp vbpc vssa rppd w=0.5e-6 l=96e-6 m=1 b=0
XCBN ibias vssa cap_cmim w=36.5e-6 l=36.5e-6 m=1
.ends
"""

SWITCH = """
.subckt tgate a b en en_b vdda vssa
XMN a en b vssa sg13_hv_nmos w=2.5u l=0.45u ng=1 m=1
XMP b en_b a vdda sg13_hv_pmos w=7u l=0.45u ng=1 m=1
.ends
"""

SCHEMATIC = OTA + SWITCH + """
.subckt integrator vcm vres x xt ibias az az_b pd pd_b vdda vssa
xota vcm xt vres ibias pd pd_b vdda vssa ota
xaz1 x vres az az_b vdda vssa tgate
.ends integrator
"""

# Renumbered and flat, as an extraction writes it: each input device in two parallel halves, a
# shorted dummy, a resistor bent into three segments, and the switch's devices, which touch no OTA net
EXTRACTED = OTA + """
* integrator, extracted by Magic
.subckt integrator vcm vres x xt ibias az az_b pd pd_b vdda vssa
X0 ibias ibias vssa vssa sg13_hv_nmos w=4u l=2u
X1 xota_tail ibias vssa vssa sg13_hv_nmos w=16u l=2u
X2 xota_fold1 vcm xota_tail vssa sg13_hv_nmos w=40u l=1u
X3 xota_tail vcm xota_fold1 vssa sg13_hv_nmos w=40u l=1u
X4 xota_fold2 xt xota_tail vssa sg13_hv_nmos w=40u l=1u
X5 xota_fold2 xt xota_tail vssa sg13_hv_nmos w=40u l=1u
X6 vssa vssa vssa vssa sg13_hv_nmos w=5u l=1u
X7 xota_fold1 xota_vbp vdda vdda sg13_hv_pmos w=28u l=4u
X8 xota_fold2 xota_vbp vdda vdda sg13_hv_pmos w=28u l=4u
X9 vres xota_vbpc xota_fold2 vdda sg13_hv_pmos w=14u l=0.45u
X10 xota_vbp net_n12_3 vssa rppd w=0.5e-6 l=32e-6
X13 net_n12_3 net_n15_3 vssa rppd w=0.5e-6 l=32e-6
X14 net_n15_3 xota_vbpc vssa rppd w=0.5e-6 l=32e-6
X11 x az vres vssa sg13_hv_nmos w=2.5u l=0.45u
X12 vres az_b x vdda sg13_hv_pmos w=7u l=0.45u
C0 x vssa 1e-15
.ends integrator
"""


def test_schematic_devices_carry_their_hierarchical_paths():
    paths = ota_devices.check_ota(SCHEMATIC)
    assert sorted(paths) == sorted(["xota.xmndio", "xota.xmntail", "xota.xmnin1", "xota.xmnin2", "xota.xmptop1",
                                    "xota.xmptop2", "xota.xmpcas2", "xota.xrbp"])
    assert "xaz1.xmn" not in paths


def test_extracted_devices_are_found_by_their_nets_alone():
    paths = ota_devices.check_ota(EXTRACTED)
    assert sorted(paths, key=lambda path: int(path[1:])) == [f"x{n}" for n in (0, 1, 2, 3, 4, 5, 7, 8, 9, 10, 13, 14)]


def test_a_missing_device_fails_the_count():
    broken = EXTRACTED.replace("X9 vres xota_vbpc xota_fold2 vdda sg13_hv_pmos w=14u l=0.45u\n", "")
    with pytest.raises(ValueError, match="OTA devices"):
        ota_devices.check_ota(broken)


def test_a_device_on_a_foreign_net_fails_the_count():
    # The cascode's gate wired to vres instead of the OTA's own bias net
    broken = EXTRACTED.replace("X9 vres xota_vbpc xota_fold2", "X9 vres vres vcm")
    with pytest.raises(ValueError, match="OTA devices"):
        ota_devices.check_ota(broken)


def test_a_missing_subcircuit_fails():
    with pytest.raises(ValueError, match="no .subckt integrator"):
        ota_devices.check_ota(OTA)
    with pytest.raises(ValueError, match="no .subckt ota"):
        ota_devices.check_ota(EXTRACTED.replace(".subckt ota ", ".subckt other "))


def test_a_resistor_chain_cut_in_two_fails_the_count():
    # The middle segment's far end on a net of its own splits Rbp into two resistors
    broken = EXTRACTED.replace("X14 net_n15_3 xota_vbpc", "X14 net_n16_3 xota_vbpc")
    with pytest.raises(ValueError, match="OTA devices"):
        ota_devices.check_ota(broken)


def test_the_reference_can_come_from_its_own_netlist():
    flat = EXTRACTED.replace(OTA, "")
    assert len(ota_devices.check_ota(flat, reference_text=OTA)) == 12
    with pytest.raises(ValueError, match="no .subckt ota"):
        ota_devices.check_ota(flat)
