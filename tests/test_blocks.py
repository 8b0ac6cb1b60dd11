from benches import blocks


def environment(tmp_path, monkeypatch):
    header, netlist = tmp_path / "header.spice", tmp_path / "cells.spice"
    header.write_text(".option reltol=1e-4\n")
    netlist.write_text(".subckt cdac_tile16 top bot\n.ends\n.subckt dac_driver a b\n.ends\n")
    monkeypatch.setenv("SIGNOFF_HEADER", str(header))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(netlist))
    return header, netlist


def test_dac_runs_of_the_model_loosen_the_charge_tolerance_after_the_header(tmp_path, monkeypatch):
    header, netlist = environment(tmp_path, monkeypatch)
    lines = blocks.assemble("dac_tb.sp", vdd=1.2).splitlines()
    assert lines[1:5] == [f".include {header}", f".include {netlist}", ".option chgtol=1e-12", ".param vdd = 1.2"]
    assert not any(line.endswith(("cdac_tile16.spice", "dac_driver.spice")) for line in lines)
    assert sum("chgtol" in line for line in lines) == 1


def test_other_block_runs_keep_signoff_tolerances(tmp_path, monkeypatch):
    environment(tmp_path, monkeypatch)
    for deck in ("ramp.sp", "comparators_tb.sp"):
        assert "chgtol" not in blocks.assemble(deck)
