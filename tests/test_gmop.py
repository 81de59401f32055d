# ----------------------------------------------------------------------
# test_gmop.py   Mixer-node load bench of the gm-cell
# ----------------------------------------------------------------------

import json
import math
import os
import stat

import pytest

from scurel import corners, gmcell, gmop, spice

OUTPUT_BAND = 0.20          # gmcell.output_ff against the bench at tt


def figures(**changes):
    """A consistent set of bench figures, both nodes alike, with `changes` on top."""
    values = {name: 1.0 for name in gmop.FIGURES}
    values |= {"g_mp_us": 120.0, "g_mn_us": 120.0, "g_mp_low_us": 119.0, "g_mn_low_us": 119.0,
               "c_mp_ff": 108.0, "c_mn_ff": 108.0}
    for device in gmop.DEVICES:
        values[f"gds_{device['name']}_us"] = 20.0
    values |= changes
    values["loss_us"] = gmop.loss_us(values)
    values["output_ff"] = gmop.output_ff(values)
    values["min_conductance_us"] = gmop.least_conductance_us(values)
    return values


def result(corner, loss_us, least_us=20.0):
    return {"corner": corner, "loss_us": loss_us, "min_conductance_us": least_us}


def printed(values):
    return "".join(f"{name} = {value:.10e}\n" for name, value in values.items())


@pytest.fixture
def fake_ngspice(tmp_path, monkeypatch):
    """An ngspice on the PATH that prints the text given to it."""
    tool = tmp_path / "tool"
    tool.mkdir()
    script = tool / "ngspice"
    script.write_text('#!/bin/sh\ncat "$GMOP_OUTPUT"\n')
    script.chmod(script.stat().st_mode | stat.S_IXUSR)
    monkeypatch.setenv("PATH", f"{tool}{os.pathsep}{os.environ['PATH']}")

    def use(text):
        output = tmp_path / "output.txt"
        output.write_text(text)
        monkeypatch.setenv("GMOP_OUTPUT", str(output))

    return use


# ---------------------------------------------------------------- limits

@pytest.mark.parametrize("loss_us, missed", [(149.99, False), (150.0, True), (150.01, True)])
def test_loss_limit(loss_us, missed):
    assert bool(gmop.misses([result("tt", loss_us)])) == missed


@pytest.mark.parametrize("least_us, missed", [(0.01, False), (-0.01, True)])
def test_negative_conductance(least_us, missed):
    assert bool(gmop.misses([result("tt", 120.0, least_us)])) == missed


@pytest.mark.parametrize("order", [("tt", "fast"), ("fast", "tt")])
def test_worst_corner_in_either_order(order):
    losses = {"tt": 119.7, "fast": 140.3}
    assert gmop.worst([result(name, losses[name]) for name in order])["corner"] == "fast"


def test_worst_of_no_corner_fails():
    with pytest.raises(gmop.LoadError):
        gmop.worst([])


@pytest.mark.parametrize("heavier", ["g_mp_us", "g_mn_us"])
def test_loss_is_the_heavier_node(heavier):
    assert figures(**{heavier: 141.0})["loss_us"] == 141.0


@pytest.mark.parametrize("name", ["gds_xmnp_us", "gds_xmcn_us", "g_mn_low_us", "g_mp_us"])
def test_negative_conductance_is_found_anywhere(name):
    values = figures(**{name: -0.5})
    assert values["min_conductance_us"] == -0.5
    assert gmop.misses([result("tt", values["loss_us"], values["min_conductance_us"])])


@pytest.mark.parametrize("first, second", [(-0.5, -0.2), (-0.2, -0.5)])
def test_least_conductance_in_either_order(first, second):
    values = figures(gds_xmpp_us=first, gds_xmpn_us=second)
    assert values["min_conductance_us"] == -0.5


@pytest.mark.parametrize("factor", [2.0, 0.5])
def test_output_band_catches_a_factor_of_two(factor):
    assert abs(gmop.output_error(factor * 108.0, 108.0)) > OUTPUT_BAND


def test_output_error_needs_a_positive_bench_figure():
    with pytest.raises(gmop.LoadError):
        gmop.output_error(108.0, 0.0)


# ---------------------------------------------------------------- figures

def test_read_takes_a_full_set():
    assert gmop.read(figures(), "case") == figures()


@pytest.mark.parametrize("name", ["loss_us", "min_conductance_us", "gds_xmcp_us", "v_cm"])
def test_read_fails_on_a_missing_figure(name):
    values = figures()
    del values[name]
    with pytest.raises(gmop.LoadError):
        gmop.read(values, "case")


@pytest.mark.parametrize("value", [math.nan, math.inf])
def test_read_fails_on_a_non_finite_figure(value):
    with pytest.raises(gmop.LoadError):
        gmop.read(figures() | {"g_mn_us": value}, "case")


@pytest.mark.parametrize("name, value", [("loss_us", 100.0), ("min_conductance_us", 25.0), ("output_ff", 1.0)])
def test_read_fails_when_a_summary_disagrees(name, value):
    with pytest.raises(gmop.LoadError):
        gmop.read(figures() | {name: value}, "case")


# ---------------------------------------------------------------- runs with a stand-in ngspice

def test_bench_reads_a_clean_output(record, fake_ngspice, tmp_path):
    fake_ngspice(printed(figures()))
    assert gmop.run(record, "tt", tmp_path / "tt")["loss_us"] == pytest.approx(120.0)


@pytest.mark.parametrize("line", ["loss_us = 1.19.68e+02", "loss_us = --", "loss_us = 1.1968e+02,0.0e+00",
                                  "loss_us = nan"])
def test_bench_fails_on_a_garbled_output(record, fake_ngspice, tmp_path, line):
    text = printed(figures()).replace(f"loss_us = {120.0:.10e}", line)
    assert line in text
    fake_ngspice(text)
    with pytest.raises((gmop.LoadError, spice.SimulationError)):
        gmop.run(record, "tt", tmp_path / "tt")


@pytest.mark.parametrize("text", ["", "Note: no figure here\n", printed(figures())[:400]])
def test_bench_fails_on_a_missing_output(record, fake_ngspice, tmp_path, text):
    fake_ngspice(text)
    with pytest.raises((gmop.LoadError, spice.SimulationError)):
        gmop.run(record, "tt", tmp_path / "tt")


def test_bench_fails_without_ngspice(record, tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(spice.SimulationError):
        gmop.run(record, "tt", tmp_path / "tt")


@pytest.mark.parametrize("section", ["gm_cell", "bias"])
def test_bench_fails_without_a_record_section(record, tmp_path, section):
    partial = {key: value for key, value in record.items() if key != section}
    with pytest.raises(gmop.LoadError):
        gmop.run(partial, "tt", tmp_path / "tt")


# ---------------------------------------------------------------- command

def test_command_fails_on_a_missing_record(tmp_path):
    assert gmop.main(["--record", str(tmp_path / "none.json"), "--folder", str(tmp_path)]) == 2


def test_command_fails_on_a_garbled_record(tmp_path):
    path = tmp_path / "design.json"
    path.write_text('{"gm_cell": ')
    assert gmop.main(["--record", str(path), "--folder", str(tmp_path)]) == 2


def test_command_fails_on_an_unknown_corner(record, tmp_path):
    path = tmp_path / "design.json"
    path.write_text(json.dumps(record))
    assert gmop.main(["--record", str(path), "--folder", str(tmp_path), "--corners", "nokit"]) == 2


@pytest.mark.parametrize("loss_us, code", [(149.99, 0), (150.01, 1)])
def test_command_exit_follows_the_limit(record, tmp_path, monkeypatch, loss_us, code):
    path = tmp_path / "design.json"
    path.write_text(json.dumps(record))
    values = figures(g_mp_us=loss_us)
    monkeypatch.setattr(gmop, "run_corners", lambda *args, **kwargs: [
        {"corner": "tt", "vdd": 1.2, "temp": 27.0, "core_minutes": 0.0, **values}])
    assert gmop.main(["--record", str(path), "--folder", str(tmp_path)]) == code


# ---------------------------------------------------------------- real bench

@pytest.fixture(scope="module")
def bench(record, tmp_path_factory):
    names = list(corners.load())
    return gmop.run_corners(record, names, tmp_path_factory.mktemp("gmop"))


def test_bench_covers_every_corner(bench):
    assert [entry["corner"] for entry in bench] == list(corners.load())
    assert len(bench) == 6


def test_bench_meets_the_load_limits(bench):
    assert gmop.misses(bench) == []


def test_output_estimate_against_the_bench(record, bench):
    typical = next(entry for entry in bench if entry["corner"] == "tt")
    estimate = gmcell.output_ff(record["gm_cell"], record["bias"])
    assert abs(gmop.output_error(estimate, typical["output_ff"])) <= OUTPUT_BAND


# ---------------------------------------------------------------- extracted view

def fingered(record):
    """The schematic written as an extracted cell: each inverter device in two fingers, V_CM in pieces."""
    lines = []
    for line in gmop.netlist.gm_cell(record).splitlines():
        words = line.split()
        if words[:1] in (["XMNP"], ["XMPP"]):
            lines += [" ".join([f"X{words[0][2:]}{index}", *words[1:]]) for index in (1, 2)]
        else:
            lines.append(line.replace("VCM", "VCM__4"))
    return "\n".join(lines) + "\n"


def test_extracted_figures_are_summed_over_fingers(record):
    devices, vcm = gmop.extracted_devices(record, fingered(record))
    instances = {device["name"]: device["instances"] for device in devices}
    assert instances["xmnp"] == ["xnp1", "xnp2"] and instances["xmpp"] == ["xpp1", "xpp2"]
    assert instances["xmcn"] == ["xmcn"] and vcm == "vcm__4"
    deck = gmop.deck(corners.get("tt"), devices, vcm)
    assert "(@n.xdut.xnp1.nsg13_lv_nmos[gds] + @n.xdut.xnp2.nsg13_lv_nmos[gds])" in deck
    assert "let v_cm = v(xdut.vcm__4)" in deck


def test_extracted_cell_without_a_device_fails(record, tmp_path):
    cell = "\n".join(line for line in fingered(record).splitlines() if not line.startswith("XMCP"))
    with pytest.raises(gmop.LoadError, match="no extracted finger of XMCP"):
        gmop.run(record, "tt", tmp_path, cell)
