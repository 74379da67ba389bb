import hashlib
import re
import shutil
from pathlib import Path

import numpy as np
import pytest
from scipy.special import ndtri

from eldwell import mismatch, netlist, spice
from eldwell.mismatch import NetlistError

SCRATCH = Path("/tmp/mismatch")

COMPARATOR = """
.subckt comp inp inn outp outn vdd vss
Nin1 outn inp tail vss nmos_rvt l=20n nfin=2
Nin2 outp inn tail vss nmos_rvt l=20n nfin=2
Ntail tail vdd vss vss nmos_rvt l=20n nfin=4
.ends
.subckt adc vin vref vdd vss
x0 vin vref o0 p0 vdd vss comp
x3 vin vref o3 p3 vdd vss comp
.ends
"""

ADC_BENCH = COMPARATOR + """
xadc_even vin vref vdd 0 adc
vdd vdd 0 0.7
"""

LANE_BENCH = COMPARATOR + """
.subckt lane vin vref vdd vss
xadc_even vin vref vdd vss adc
xadc_odd vin vref vdd vss adc
.ends
xlane vin vref vdd 0 lane
vdd vdd 0 0.7
"""


# naming and text

def test_flat_names_follow_ngspice_expansion():
    text = """* two levels
.subckt inner a b
R1 a mid {2k*rfactor}
C1 mid b 1f $ wire load
L1 mid q 1n
L2 q B 1n
K1 L1 l2 0.5
T1 a 0 q 0 z0=50 td=10p
V1 q gnd dc 0
I1 mid 0 1u
E1 e1 0 a b 2
G1 mid 0 a b 1m
F1 f1 0 V1 3
D1 a b dmodel
Nn1 mid a b 0 nmos_rvt l=20n
+ nfin=2 delvtrand=0.02
xkit a mid vdd INVx1_ASAP7_75t_R
.ends
.subckt outer in out
xin in out inner
.ends
xtop p n outer
.global vdd
"""
    flat = mismatch.flatten(text, external=["INVx1_ASAP7_75t_R"]).splitlines()
    assert flat == [
        "* two levels",
        "r.xtop.xin.r1 p xtop.xin.mid {2k*rfactor}",
        "c.xtop.xin.c1 xtop.xin.mid n 1f",
        "l.xtop.xin.l1 xtop.xin.mid xtop.xin.q 1n",
        "l.xtop.xin.l2 xtop.xin.q n 1n",
        "k.xtop.xin.k1 l.xtop.xin.l1 l.xtop.xin.l2 0.5",
        "t.xtop.xin.t1 p 0 xtop.xin.q 0 z0=50 td=10p",
        "v.xtop.xin.v1 xtop.xin.q gnd dc 0",
        "i.xtop.xin.i1 xtop.xin.mid 0 1u",
        "e.xtop.xin.e1 xtop.xin.e1 0 p n 2",
        "g.xtop.xin.g1 xtop.xin.mid 0 p n 1m",
        "f.xtop.xin.f1 xtop.xin.f1 0 v.xtop.xin.v1 3",
        "d.xtop.xin.d1 p n dmodel",
        "n.xtop.xin.nn1 xtop.xin.mid p n 0 nmos_rvt l=20n nfin=2 delvtrand=0.02",
        "xtop.xin.xkit p xtop.xin.mid vdd invx1_asap7_75t_r",
        ".global vdd",
    ]


def test_title_and_control_block_pass_through():
    text = """adc bench
.subckt buf a y
R1 a y 1k
.ends
x1 in out buf
.control
tran 1p 10p
print v(x1.y)
.endc
.end
r9 after the end
"""
    flat = mismatch.flatten(text, title=True).splitlines()
    assert flat == ["adc bench", "r.x1.r1 in out 1k", ".control", "tran 1p 10p",
                    "print v(x1.y)", ".endc", ".end", "r9 after the end"]


def test_external_instance_keeps_parameters():
    text = ".subckt a p\nxc p q cell w={wn} l=2\n.ends\nxa n a\n"
    flat = mismatch.flatten(text, external=("cell",))
    assert flat.splitlines() == ["xa.xc n xa.q cell w={wn} l=2"]


# draws

def test_draw_follows_the_hash():
    digest = hashlib.sha256(b"1:xadc_even.x3.nin1").digest()
    expected = 0.010 * ndtri(((int.from_bytes(digest[:8], "big") >> 11) + 0.5) / 2**53)
    assert mismatch.draw(1, "xadc_even.x3.nin1") == pytest.approx(expected, rel=1e-12)
    assert mismatch.draw(1, "XADC_EVEN.X3.NIN1") == mismatch.draw(1, "xadc_even.x3.nin1")
    assert mismatch.draw(1, "xadc_even.x3.nin1", sigma=0.02) == pytest.approx(2 * expected)


def test_seeds_give_different_draws():
    paths = [f"xadc_even.x{i}.nin1" for i in range(7)]
    first = [mismatch.draw(1, p) for p in paths]
    second = [mismatch.draw(2, p) for p in paths]
    assert first == [mismatch.draw(1, p) for p in paths]
    assert all(a != b for a, b in zip(first, second))
    assert len(set(first)) == len(first)


def test_draw_statistics():
    sigma = 0.010
    values = np.array([mismatch.draw(7, f"xadc_even.x{i}.nin{j}", sigma)
                       for i in range(1000) for j in range(4)])
    assert abs(values.mean()) < 0.05 * sigma
    assert values.std() == pytest.approx(sigma, rel=0.03)
    assert np.mean(np.abs(values) > 2 * sigma) == pytest.approx(0.0455, abs=0.01)


def test_same_device_same_draw_in_adc_and_lane():
    adc_text, adc_table = mismatch.apply(ADC_BENCH, seed=3)
    lane_text, lane_table = mismatch.apply(LANE_BENCH, seed=3, root="xlane")
    adc, lane = dict(adc_table), dict(lane_table)
    assert len(adc) == 6 and len(lane) == 12
    for path, value in adc.items():
        assert lane[path] == value
        assert value == mismatch.draw(3, path)
    assert lane["xadc_odd.x3.nin1"] != lane["xadc_even.x3.nin1"]

    value = adc["xadc_even.x3.nin1"]
    assert f"n.xadc_even.x3.nin1 xadc_even.p3 vin xadc_even.x3.tail 0 " \
        f"nmos_rvt l=20n nfin=2 delvtrand={value!r}" in adc_text.splitlines()
    assert f"n.xlane.xadc_even.x3.nin1 xlane.xadc_even.p3 vin xlane.xadc_even.x3.tail 0 " \
        f"nmos_rvt l=20n nfin=2 delvtrand={value!r}" in lane_text.splitlines()


def test_only_draws_under_the_named_instances():
    _, full = mismatch.apply(LANE_BENCH, seed=3, root="xlane")
    text, table = mismatch.apply(LANE_BENCH, seed=3, root="xlane", only=["xadc_odd"])
    full, table = dict(full), dict(table)
    assert table["xadc_odd.x3.nin1"] == full["xadc_odd.x3.nin1"] != 0.0
    assert table["xadc_even.x3.nin1"] == 0.0
    nominal = [line for line in text.splitlines() if line.startswith("n.xlane.xadc_even.")]
    assert nominal and not any("delvtrand" in line for line in nominal)


def test_only_that_matches_nothing_fails():
    with pytest.raises(NetlistError):
        mismatch.apply(LANE_BENCH, seed=3, root="xlane", only=["xadc_middle"])
    with pytest.raises(NetlistError):
        mismatch.apply(LANE_BENCH, seed=3, root="xlane", only=[])


def test_seed_none_is_nominal():
    text = ADC_BENCH.replace("Nin1 outn inp tail vss nmos_rvt l=20n nfin=2",
                             "Nin1 outn inp tail vss nmos_rvt l=20n nfin=2 delvtrand=0.03")
    flat, table = mismatch.apply(text, seed=None)
    assert "delvtrand" not in flat
    assert [v for _, v in table] == [0.0] * 6
    seeded, _ = mismatch.apply(text, seed=1)
    assert seeded.count("delvtrand") == 6 and "delvtrand=0.03" not in seeded


# merged units

UNITS = """
.subckt comp inp inn outp outn vdd vss
Nin1 outn inp tail vdd pmos_slvt l=20n nfin=1
Nin2 outn inp tail vdd pmos_slvt l=20n nfin=1
Nin3 outn inp tail vdd pmos_slvt l=20n nfin=1
Nin4 outn inp tail vdd pmos_slvt l=20n nfin=1
Nin5 outn inp tail vdd pmos_slvt l=20n nfin=1
Nin6 outn inp tail vdd pmos_slvt l=20n nfin=1
Nin7 outn inp tail vdd pmos_slvt l=20n nfin=1
Nin8 outn inp tail vdd pmos_slvt l=20n nfin=1
Nin9 outn inp tail vdd pmos_slvt l=20n nfin=1
Nin10 outn inp tail vdd pmos_slvt l=20n nfin=1
Nin11 outn inp tail vdd pmos_slvt l=20n nfin=1
Nin12 outn inp tail vdd pmos_slvt l=20n nfin=1
Nlatchpi1 outp outn tail vdd pmos_slvt l=20n nfin=1
Nlatchpi2 outp outn tail vdd pmos_slvt l=20n nfin=1
Nlatchpi3 outp outn tail vdd pmos_slvt l=20n nfin=1
Nlatchpi4 outp outn tail vdd pmos_slvt l=20n nfin=1
Ntail tail vdd vss vss nmos_rvt l=20n nfin=4
"""

MERGED = """
.subckt comp inp inn outp outn vdd vss
Nin1to12 outn inp tail vdd pmos_slvt l=20n nfin=12
Nlatchpi1to4 outp outn tail vdd pmos_slvt l=20n nfin=4
Ntail tail vdd vss vss nmos_rvt l=20n nfin=4
"""

# both comparators one level below the ADC, as in the lane
HIERARCHY = """.ends
.subckt adc vin vref vdd vss
x3 vin vref o3 p3 vdd vss comp
.ends
.subckt lane vin vref vdd vss
xadc_even vin vref vdd vss adc
.ends
xlane vin vref vdd 0 lane
"""
UNITS += HIERARCHY
MERGED += HIERARCHY

# mean of the draws of xadc_even.x3.nin1 .. nin12 at seed 1
KNOWN_PAIR = -1.2155205e-3


def test_merged_device_takes_the_mean_of_its_units():
    _, units = mismatch.apply(UNITS, seed=1, root="xlane")
    text, merged = mismatch.apply(MERGED, seed=1, root="xlane")
    units, merged = dict(units), dict(merged)
    assert set(merged) == {"xadc_even.x3.nin1to12", "xadc_even.x3.nlatchpi1to4", "xadc_even.x3.ntail"}

    # the units' draws as the hash gives them, away from mismatch.draw
    def unit(path):
        digest = hashlib.sha256(f"1:{path}".encode()).digest()
        return 0.010 * ndtri(((int.from_bytes(digest[:8], "big") >> 11) + 0.5) / 2**53)

    pair = np.mean([unit(f"xadc_even.x3.nin{k}") for k in range(1, 13)])
    latch = np.mean([unit(f"xadc_even.x3.nlatchpi{k}") for k in range(1, 5)])
    assert merged["xadc_even.x3.nin1to12"] == pytest.approx(pair, rel=1e-9)
    assert merged["xadc_even.x3.nlatchpi1to4"] == pytest.approx(latch, rel=1e-9)
    assert merged["xadc_even.x3.nin1to12"] == pytest.approx(
        np.mean([units[f"xadc_even.x3.nin{k}"] for k in range(1, 13)]), rel=1e-12)
    assert merged["xadc_even.x3.ntail"] == units["xadc_even.x3.ntail"]

    # known answer of seed 1, away from zero so that a sign or a factor shows
    assert merged["xadc_even.x3.nin1to12"] == pytest.approx(KNOWN_PAIR, abs=1e-7)
    assert abs(KNOWN_PAIR) > 1e-3

    value = merged["xadc_even.x3.nin1to12"]
    assert (f"n.xlane.xadc_even.x3.nin1to12 xlane.xadc_even.p3 vin xlane.xadc_even.x3.tail vdd "
            f"pmos_slvt l=20n nfin=12 delvtrand={value!r}") in text.splitlines()


def test_merged_draw_has_the_sigma_of_a_mean():
    values = np.array([np.mean([mismatch.draw(7, p)
                                for p in mismatch.units(f"xadc_even.x{i}.nin1to12", "nfin=12")])
                       for i in range(3000)])
    assert values.std() == pytest.approx(0.010 / np.sqrt(12), rel=0.05)
    assert abs(values.mean()) < 0.1 * 0.010 / np.sqrt(12)


def test_strongarm_units_survive_preparation(tmp_path):
    netlist.build(tmp_path, "single")
    cell = (tmp_path / "strongarm.sp").read_text()
    ports = "in ref clk cal t0 t1 t2 t3 t4 t5 t6 t7 q qb vdd vss"
    text = cell + f".subckt adc {ports}\nx3 {ports} strongarm\n.ends\nxadc_even {ports} adc\n"
    flat, table = mismatch.apply(text, seed=1)
    drawn = dict(table)
    lines = {line.split()[0]: line for line in flat.splitlines() if line.startswith("n.")}
    for name, count in (("nin", 12), ("nref", 12), ("nlatchpi", 4), ("nlatchpr", 4)):
        path = f"xadc_even.x3.{name}1to{count}"
        units = [mismatch.draw(1, f"xadc_even.x3.{name}{k}") for k in range(1, count + 1)]
        assert drawn[path] == pytest.approx(np.mean(units), rel=1e-12)
        assert f" nfin={count} " in lines[f"n.{path}"] and "asej=" in lines[f"n.{path}"]
    assert len(drawn) == 57
    assert sum(1 for path in drawn if re.search(r"\dto\d", path)) == 4


@pytest.mark.parametrize("card, message", [
    ("Nin12to1 outn inp tail vdd pmos_slvt l=20n nfin=12", "rising"),
    ("Nin1to12 outn inp tail vdd pmos_slvt l=20n nfin=6", "12 one-fin units but has 6"),
    ("Nin1to12 outn inp tail vdd pmos_slvt l=20n nfin=24", "12 one-fin units but has 24"),
    ("Nin1to12 outn inp tail vdd pmos_slvt l=20n nfin={12}", "has {12}"),
    ("Nin1to outn inp tail vdd pmos_slvt l=20n nfin=12", "not a run"),
    ("Ninto12 outn inp tail vdd pmos_slvt l=20n nfin=12", "not a run"),
    ("Nin1_to12 outn inp tail vdd pmos_slvt l=20n nfin=12", "not a run"),
    ("Nin1to12 outn inp tail vdd pmos_slvt l=20n nfin=12\nNin3 outn inp tail vdd pmos_slvt l=20n nfin=1",
     "share the path xadc_even.x3.nin3"),
])
def test_garbled_merged_device_fails(card, message):
    text = MERGED.replace("Nin1to12 outn inp tail vdd pmos_slvt l=20n nfin=12", card)
    for seed in (1, None):
        with pytest.raises(NetlistError, match=re.escape(message)):
            mismatch.apply(text, seed, root="xlane")


# garbled input

@pytest.mark.parametrize("text, message", [
    ("x1 a b nowhere\n", "undefined subcircuit"),
    (".subckt buf a y\nR1 a y 1k\n.ends\nx1 a buf\n", "ports"),
    (".subckt a p\nx1 p b\n.ends\n.subckt b p\nx1 p a\n.ends\nx0 n a\n", "recursive"),
    (".subckt a p\nx1 p a\n.ends\nx0 n a\n", "recursive"),
    (".subckt a p\nR1 p 0 1k\nx0 n a\n", "no .ends"),
    (".subckt a p w=1\nR1 p 0 1k\n.ends\nx0 n a\n", "parameters"),
    (".subckt a p\nR1 p 0 1k\n.ends\nx0 n a w=2\n", "parameters"),
    (".subckt a p\nN1 p q 0 nmos_rvt l=20n nfin=2\n.ends\nx0 n a\n", "model"),
    (".subckt a p\nB1 p 0 v=v(q)\n.ends\nx0 n a\n", "not supported"),
    (".subckt a p\nE1 p 0 value={v(q)}\n.ends\nx0 n a\n", "linear"),
    (".subckt a p\n.param w=1\n.ends\nx0 n a\n", "not supported"),
    (".subckt a p\nR1 p 0 1k\n.ends\nx0 n a\nx0 m a\n", "repeat"),
    ("+ r1 a b 1k\n", "continuation"),
    ("", "empty"),
])
def test_garbled_netlist_raises(text, message):
    with pytest.raises(NetlistError, match=message):
        mismatch.flatten(text)


def test_bad_arguments_raise():
    with pytest.raises(NetlistError, match="no devices under"):
        mismatch.apply(ADC_BENCH, seed=1, root="xlane")
    with pytest.raises(NetlistError, match="share the path"):
        mismatch.apply(LANE_BENCH + "xadc_even a b vdd 0 adc\n", seed=1, root="xlane")
    with pytest.raises(NetlistError, match="declared external"):
        mismatch.flatten(ADC_BENCH, external=["comp"])
    with pytest.raises(TypeError):
        mismatch.draw("1", "xadc_even.x3.nin1")
    with pytest.raises(TypeError):
        mismatch.apply(ADC_BENCH, seed=True)
    with pytest.raises(ValueError):
        mismatch.draw(1, "xadc_even..nin1")
    with pytest.raises(ValueError):
        mismatch.draw(1, "xadc_even.x3.nin1", sigma=-0.01)


# ngspice

INVERTER = """
.subckt inv a y vdd vss
Nn1 y a vss vss nmos_rvt l=20n nfin=2 SHIFT
Np1 y a vdd vdd pmos_rvt l=20n nfin=2
.ends
.subckt stage a y vdd vss
xinv a m vdd vss inv
R1 m y {2k*rfactor}
C1 y vss {1f*cfactor}
.ends
.subckt top a y vdd vss
xstage a y vdd vss stage
xload vss vdd y yk INVx1_ASAP7_75t_R
.ends
"""

BENCH = """
xtop in out vdd 0 top
vdd vdd 0 {vdd}
vin in 0 pwl(0 0 20p 0 40p {vdd})
.control
op
let vthn = @n.xtop.xstage.xinv.nn1[vth]
let deltan = @n.xtop.xstage.xinv.nn1[delvtrand]
let deltak = @n.xtop.xload.nm0[delvtrand]
print vthn deltan deltak
dc vin 0 0.7 0.5m
meas dc vm when v(xtop.xstage.m)=0.35
tran 0.5p 150p
meas tran tpd trig v(in) val=0.35 rise=1 targ v(out) val=0.35 fall=1
meas tran yk find v(xtop.yk) at=80p
.endc
.end
"""


def simulate(name, shift="", seed=None, flat=True):
    deck = ("inverter in two levels\n" + spice.header("tt")
            + spice.kit_cells(["INVx1_ASAP7_75t_R"])
            + spice.prepare(INVERTER.replace("SHIFT", shift)) + BENCH)
    table = None
    if flat:
        if seed is None:
            deck = mismatch.flatten(deck, title=True)
        else:
            deck, table = mismatch.apply(deck, seed, title=True)
        assert ".subckt" not in deck.lower()
    folder = SCRATCH / name
    shutil.rmtree(folder, ignore_errors=True)
    figures = spice.figures(spice.run(deck, folder))
    for key in ("vthn", "deltan", "deltak", "vm", "tpd", "yk"):
        assert key in figures, f"{name}: no {key} in the log"
    return figures, table


def test_flat_deck_simulates_like_the_hierarchy():
    nominal, _ = simulate("hierarchical", flat=False)
    flat, _ = simulate("flat")
    for key in ("vthn", "vm", "tpd", "yk"):
        assert flat[key] == pytest.approx(nominal[key], rel=1e-4, abs=1e-6), key
    assert 0.25 < nominal["vm"] < 0.45
    assert 1e-12 < nominal["tpd"] < 50e-12

    # The model lowers the threshold by delvtrand, so +50 mV makes the n device stronger
    shifted_hierarchy, _ = simulate("shifted_hierarchical", shift="delvtrand=0.05", flat=False)
    shifted, _ = simulate("shifted_flat", shift="delvtrand=0.05")
    assert shifted["deltan"] == pytest.approx(0.05)
    assert shifted["vthn"] - nominal["vthn"] == pytest.approx(-0.05, abs=1e-3)
    assert shifted["vm"] == pytest.approx(shifted_hierarchy["vm"], abs=1e-6)
    assert shifted["vm"] - nominal["vm"] < -0.01
    assert shifted["tpd"] < nominal["tpd"]


def test_drawn_values_reach_the_devices():
    figures, table = simulate("seeded", seed=1)
    drawn = dict(table)
    assert set(drawn) == {"xtop.xstage.xinv.nn1", "xtop.xstage.xinv.np1",
                          "xtop.xload.nm0", "xtop.xload.nm1"}
    assert figures["deltan"] == pytest.approx(drawn["xtop.xstage.xinv.nn1"], rel=1e-5)
    assert figures["deltak"] == pytest.approx(drawn["xtop.xload.nm0"], rel=1e-5)
