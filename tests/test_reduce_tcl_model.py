import dataclasses
import math
import re
import subprocess

import pytest

from otwirereduce.reduce.command import Receivers, write_method
from otwirereduce.reduce.methods import ReduceError, reduce_network
from otwirereduce.reduce.network import network
from otwirereduce.reduce.tcl_model import UNITS, tcl_text, tcl_word
from otwirereduce.spef import Conn, Net

BUF = "sky130_fd_sc_hd__buf_8"
INV = "sky130_fd_sc_hd__inv_2"


def pin_load(conn: Conn) -> tuple[float, str]:
    return conn.load, "*L"


def two_loads(driver: Conn = Conn("drv:X", "O", BUF)) -> Net:
    return Net(
        name="n1",
        conns=(driver, Conn("l1:A", "I", INV, load=4e-15), Conn("l2:A", "I", INV, load=5e-15)),
        caps=(("n1:1", 20e-15),),
        resistors=((driver.pin, "l1:A", 100.0), ("l1:A", "n1:1", 300.0), ("n1:1", "l2:A", 200.0)),
    )


def commands(text: str) -> list[list[str]]:
    return [line.split() for line in text.splitlines() if line and not line.startswith("#")]


# text

def test_pi_and_each_load_in_the_units_set():
    item = reduce_network(network(two_loads(), pin_load), "d2m")
    text = tcl_text([item], ["first comment", "second comment"])
    assert text.startswith("# first comment\n# second comment\n# this file sets OpenSTA's command units")
    found = commands(text)
    assert " ".join(found[0]) == UNITS == "set_cmd_units -capacitance fF -resistance ohm -time ps"

    assert found[1][:2] == ["sta::set_pi_model", "{drv/X}"]
    c2, r1, c1 = (float(word) for word in found[1][2:])
    assert (c2 * 1e-15, r1, c1 * 1e-15) == pytest.approx((item.pi.near, item.pi.resistance, item.pi.far), rel=1e-11)
    assert [words[:3] for words in found[2:]] == [["sta::set_elmore", "{drv/X}", "{l1/A}"],
                                                   ["sta::set_elmore", "{drv/X}", "{l2/A}"]]
    # d2m's value is its pole, m1^2/sqrt(m2), as the R_NET's *RC
    for words, stage in zip(found[2:], item.stages):
        assert float(words[3]) * 1e-12 == pytest.approx(stage.m1**2 / math.sqrt(stage.m2), rel=1e-11)
    assert len(found) == 4


def test_a_net_driven_by_a_port():
    item = reduce_network(network(two_loads(Conn("in", "I")), pin_load), "pi")
    found = commands(tcl_text([item], []))
    assert found[1][:2] == ["sta::set_pi_model", "{in}"]
    assert [words[1] for words in found[2:]] == ["{in}", "{in}"]


def test_a_net_with_no_load_gets_its_pi_only():
    net = Net("n2", (Conn("drv:X", "O", BUF),), (("n2:1", 3e-15),), (("drv:X", "n2:1", 50.0),))
    item = reduce_network(network(net, pin_load), "elmore")
    found = commands(tcl_text([item], []))
    assert found[1:] == [["sta::set_pi_model", "{drv/X}", "3", "0", "0"]]


# refused values

@pytest.mark.parametrize("value", [-1e-15, math.nan, math.inf], ids=["negative", "nan", "infinite"])
@pytest.mark.parametrize("what", ["near", "resistance", "far", "load"])
def test_a_value_that_opensta_refuses_fails_naming_the_net(tmp_path, what, value):
    item = reduce_network(network(two_loads(), pin_load), "pi")
    if what == "load":
        item = dataclasses.replace(item, stages=(item.stages[0], dataclasses.replace(item.stages[1], tau=value)))
    else:
        item = dataclasses.replace(item, pi=dataclasses.replace(item.pi, **{what: value}))
    with pytest.raises(ReduceError, match=r"^net n1: OpenSTA would refuse "):
        tcl_text([item], [])

    # nothing of the method is written
    out = tmp_path / "out"
    out.mkdir()
    with pytest.raises(ReduceError, match="net n1"):
        write_method([item], Receivers(tmp_path / "none.lib", None), "top", tmp_path / "top.spef", out)
    assert list(out.iterdir()) == []


def test_zero_is_written():
    item = reduce_network(network(two_loads(), pin_load), "pi")
    item = dataclasses.replace(item, stages=(dataclasses.replace(item.stages[0], tau=0.0), item.stages[1]))
    assert commands(tcl_text([item], []))[2][3] == "0"


# names

@pytest.mark.parametrize(
    "name, word",
    [
        ("drv/X", "{drv/X}"),
        ("dpath.a_reg.out[7]$_DFFE_PP_/CLK", "{dpath.a_reg.out[7]$_DFFE_PP_/CLK}"),
        ("a{b}/X", r"a\{b\}/X"),
        ("a\\b/X", r"a\\b/X"),
    ],
    ids=["plain", "brackets_and_dollar", "braces", "backslash"],
)
def test_tcl_word(name, word):
    assert tcl_word(name) == word


@pytest.mark.flow
def test_opensta_reads_each_name_back(tmp_path):
    names = ["drv/X", "dpath.a_reg.out[7]$_DFFE_PP_/CLK", "a{b}/X", "a\\b/X", 'q"r;s#/Y', "req_msg[3]"]
    script = tmp_path / "names.tcl"
    script.write_text("".join(f"puts {tcl_word(name)}\n" for name in names))
    done = subprocess.run(["sta", "-no_init", "-no_splash", "-exit", str(script)], capture_output=True, text=True,
                          timeout=60)
    assert done.returncode == 0, done.stderr
    assert re.split(r"\r?\n", done.stdout.strip()) == names
