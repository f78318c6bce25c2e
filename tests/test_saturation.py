# ------------------------------------------------------------------------------
# test_saturation.py    Tests of the saturation margin bench
# ------------------------------------------------------------------------------

import pytest

from measure import MeasurementError, saturation

NETLIST = """* leaves
.subckt bias vdda vssa vref ibias vcm bias_int1 bias_int2
XM1 mirror_drain0 mirror_gate vssa vssa sg13_lv_nmos w=8u l=2u ng=2 m=1
XM4 mirror_gate ibias mirror_drain0 vssa sg13_lv_nmos w=4u l=1u ng=1 m=1
XR1 ibias mirror_gate vssa rppd w=0.5u l=48u m=1 b=0
.ends
.subckt integrator1 vdda vssa rail vref vcm dac1 bias
+ sum1 sum1_amp out1
Xmerged2 f1 vbnc y vssa sg13_lv_nmos w=8e-05 l=2u ng=8
Xmerged3 t2 x vdda vdda sg13_lv_pmos w=0.00016 l=4u ng=16
Xmerged4 x x t1 vdda sg13_lv_pmos w=1e-05 l=1u ng=1
Xmerged5 gain5 gain_off5 gain6 vssa sg13_lv_nmos w=0.00024 l=0.13u ng=24
Xmerged6 offset_off0 trim_offset0 vdda vdda sg13_lv_pmos w=2e-06 l=0.13u ng=1
.ends
.subckt integrator2 vdda vssa vcm out1 dac2 bias sum2 sum2_amp out2
XMO out2 bias vdda vdda sg13_lv_pmos w=192u l=2u ng=24 m=1
XMB bias bias vdda vdda sg13_lv_pmos w=32u l=2u ng=4 m=1
.ends
"""


def chosen():
    return saturation.probes(saturation.read_subcircuits(NETLIST))


def test_devices_chosen_by_their_nets():
    assert chosen() == [
        ("integrator1", "n.xintegrator1.xmerged2.nsg13_lv_nmos"),
        ("integrator1", "n.xintegrator1.xmerged3.nsg13_lv_pmos"),
        ("integrator2", "n.xintegrator2.xmo.nsg13_lv_pmos"),
        ("bias", "n.xbias.xm1.nsg13_lv_nmos"),
        ("bias", "n.xbias.xm4.nsg13_lv_nmos"),
    ]


def test_continued_pins_keep_the_devices():
    assert len(saturation.read_subcircuits(NETLIST)["integrator1"]) == 5


@pytest.mark.parametrize("device, wanted", [
    (("xm1", "d", "g", "s", "sg13_lv_nmos"), True),
    (("xm2", "g", "g", "s", "sg13_lv_nmos"), False),
    (("xm3", "d", "g", "g", "sg13_lv_pmos"), False),
    (("xsw", "a", "gain_on3", "b", "sg13_lv_nmos"), False),
    (("xdrv", "a", "trim_gain3", "vssa", "sg13_lv_nmos"), False),
])
def test_switches_and_diodes_left_out(device, wanted):
    assert saturation.must_saturate(device) is wanted


def test_missing_leaf_fails():
    with pytest.raises(MeasurementError):
        saturation.probes(saturation.read_subcircuits(NETLIST.split(".subckt integrator2")[0]))


def test_leaf_of_switches_only_fails():
    text = NETLIST.replace("XMO out2 bias", "XMO out2 out2").replace("XMB bias bias", "XMB gain_on1 gain_on1")
    with pytest.raises(MeasurementError):
        saturation.probes(saturation.read_subcircuits(text))


def probe_lines(values):
    return "\n".join(f"probe {device} {vds} {vdss}" for device, (vds, vdss) in values.items())


def test_margin_in_millivolts_with_swapped_terminals():
    devices = chosen()
    values = {device: (0.30, 0.20) for _, device in devices}
    values["n.xintegrator1.xmerged2.nsg13_lv_nmos"] = (-0.26, 0.15)
    margins = saturation.read_probes(probe_lines(values), devices)
    assert margins["n.xbias.xm1.nsg13_lv_nmos"] == pytest.approx(100.0)
    assert margins["n.xintegrator1.xmerged2.nsg13_lv_nmos"] == pytest.approx(110.0)


def test_triode_device_gives_negative_margin():
    devices = chosen()
    values = {device: (0.30, 0.20) for _, device in devices}
    values["n.xbias.xm4.nsg13_lv_nmos"] = (0.136, 0.203)
    worst = saturation.smallest(saturation.read_probes(probe_lines(values), devices), devices)
    assert worst["bias"] == (pytest.approx(-67.0), "n.xbias.xm4.nsg13_lv_nmos")


@pytest.mark.parametrize("order", [1, -1])
def test_smallest_in_either_order(order):
    devices = [("bias", "a"), ("bias", "b"), ("bias", "c"), ("integrator2", "d")][::order]
    margins = {"a": 80.0, "b": 35.0, "c": 120.0, "d": 60.0}
    worst = saturation.smallest(margins, devices)
    assert worst["bias"] == (35.0, "b")
    assert worst["integrator2"] == (60.0, "d")


def test_missing_probe_fails():
    devices = chosen()
    values = {device: (0.30, 0.20) for _, device in devices[1:]}
    with pytest.raises(MeasurementError):
        saturation.read_probes(probe_lines(values), devices)


@pytest.mark.parametrize("line", ["probe n.xbias.xm1.nsg13_lv_nmos $&vds3 0.2", "probe n.xbias.xm1.nsg13_lv_nmos 0.3",
                                  "probe n.xbias.xm1.nsg13_lv_nmos nan 0.2"])
def test_garbled_probe_fails(line):
    devices = chosen()
    values = {device: (0.30, 0.20) for _, device in devices}
    with pytest.raises(MeasurementError):
        saturation.read_probes(probe_lines(values) + "\n" + line, devices)


def test_deck_reads_each_device_into_its_own_vectors():
    devices = chosen()
    text = saturation.deck("* header", "cells.spice", devices)
    assert "let vds0 = @n.xintegrator1.xmerged2.nsg13_lv_nmos[vds]" in text
    assert "let vdss4 = @n.xbias.xm4.nsg13_lv_nmos[vdss]" in text
    assert text.count("echo \"probe ") == len(devices)
