import os
import re
import subprocess
import sys
import threading
import tomllib
from pathlib import Path

import numpy as np
import pytest

from lanedriver import benchclock, crossed, dport, lanedeck, mismatch, netlist, pairclock

ROOT = Path(__file__).resolve().parent.parent
STEP = 0.5e-12
STOP = 4.3e-9
CKF = 80e-12
EDGE = 10e-12


# SYNTHETIC PAIR

def sides(time, swing_plus, swing_minus, period, phase=0.0):
    """Two sides of a clock pair whose difference rises through zero at phase + k*period."""
    wave = np.sin(2 * np.pi * (time - phase) / period)
    return 0.5 + swing_plus / 2 * wave, 0.5 - swing_minus / 2 * wave


def data(time, crossings):
    """Differential data of +-0.25 with linear edges centred on the crossing instants."""
    level = np.full(time.shape, -0.25)
    sign = 1
    for instant in crossings:
        level = level + sign * 0.5 * np.clip((time - instant) / EDGE + 0.5, 0, 1)
        sign = -sign
    return level


def lane_wave(time, lane, ckf=(0.30, 0.28), ck42=(0.31, 0.29), hold=25e-12):
    s = f"_{lane}"
    wave = {}
    for name, swing, divide in (("ckf", ckf, 1), ("ck42", ck42, 2), ("ck84", (0.40, 0.38), 4),
                                ("ck168", (0.45, 0.42), 8)):
        wave[f"{name}p{s}"], wave[f"{name}n{s}"] = sides(time, *swing, divide * CKF)
    wave[f"wclk{s}"] = 0.35 + 0.35 * np.sign(np.sin(2 * np.pi * time / (16 * CKF)))
    wave[f"ckf{s}"] = wave[f"ckfp{s}"] - wave[f"ckfn{s}"]
    wave[f"ck42{s}"] = wave[f"ck42p{s}"] - wave[f"ck42n{s}"]
    # Final-stage inputs move hold after rising ckf crossings
    wave[f"even{s}"] = data(time, [k * CKF + hold for k in range(20, 50, 3)])
    wave[f"odd{s}"] = data(time, [k * CKF + hold for k in range(21, 50, 4)])
    # 4:2 inputs move on the rising ck42 crossings, midway between the falling ones
    for index, name in enumerate(("s8_0", "s8_2", "s8_1", "s8_3")):
        wave[f"{name}{s}"] = data(time, [k * 2 * CKF for k in range(12 + index, 26, 2)])
    return wave


def pair_wave(shared=(0.33, 0.32), shared42=(0.30, 0.36), lanes=None):
    time = np.arange(0.0, STOP, STEP)
    wave = {}
    wave["ckfp"], wave["ckfn"] = sides(time, *shared, CKF)
    wave["ck42p"], wave["ck42n"] = sides(time, *shared42, 2 * CKF)
    lanes = lanes or ({}, {})
    for lane, settings in zip(pairclock.LANES, lanes):
        wave.update(lane_wave(time, lane, **settings))
    return time, wave


# SWING

def test_side_swing_known_answer():
    time = np.arange(0.0, 1e-9, STEP)
    plus, minus = sides(time, 0.30, 0.26, CKF)
    assert pairclock.side_swing(time, plus, minus, 0.2e-9, CKF) == pytest.approx(0.26, abs=1e-3)


def test_side_swing_takes_the_smaller_side_in_both_orders():
    time = np.arange(0.0, 1e-9, STEP)
    plus, minus = sides(time, 0.30, 0.15, CKF)
    assert pairclock.side_swing(time, plus, minus, 0.2e-9, CKF) == pytest.approx(0.15, abs=1e-3)
    assert pairclock.side_swing(time, minus, plus, 0.2e-9, CKF) == pytest.approx(0.15, abs=1e-3)


def test_side_swing_ignores_the_start():
    time = np.arange(0.0, 1e-9, STEP)
    plus, minus = sides(time, 0.30, 0.30, CKF)
    plus[time < 0.1e-9] = 0.0
    assert pairclock.side_swing(time, plus, minus, 0.2e-9, CKF) == pytest.approx(0.30, abs=1e-3)


@pytest.mark.parametrize("fault", ["nan", "shape", "short"])
def test_side_swing_of_a_garbled_wave_fails(fault):
    time = np.arange(0.0, 1e-9, STEP)
    plus, minus = sides(time, 0.30, 0.30, CKF)
    start = 0.2e-9
    if fault == "nan":
        minus[-5] = np.nan
    elif fault == "shape":
        minus = minus[:-1]
    else:
        start = time[-10]
    with pytest.raises(ValueError):
        pairclock.side_swing(time, plus, minus, start, CKF)


def test_a_clock_at_the_wrong_rate_or_stopped_fails():
    time = np.arange(0.0, 2e-9, STEP)
    plus, minus = sides(time, 0.3, 0.3, CKF)
    pairclock.toggles(time, plus, minus, 0.5e-9, CKF, "ckf")
    with pytest.raises(ValueError, match="periods"):
        pairclock.toggles(time, plus, minus, 0.5e-9, 2 * CKF, "ck42")
    with pytest.raises(ValueError, match="does not run"):
        pairclock.toggles(time, np.full(time.shape, 0.6), np.full(time.shape, 0.4), 0.5e-9, CKF, "ckf")


# FIGURES OF A PAIR

def test_known_pair():
    time, wave = pair_wave(lanes=({"ckf": (0.30, 0.28), "ck42": (0.31, 0.29), "hold": 25e-12},
                                  {"ckf": (0.26, 0.32), "ck42": (0.27, 0.33), "hold": 30e-12}))
    result = pairclock.figures_of(time, wave)
    assert result.shared_ckf_swing_mv == pytest.approx(320, abs=1)
    assert result.shared_ck42_swing_mv == pytest.approx(300, abs=1)
    zero, one = result.lanes
    assert zero.ckf_swing_mv == pytest.approx(280, abs=1)
    assert one.ckf_swing_mv == pytest.approx(260, abs=1)
    assert zero.ck42_swing_mv == pytest.approx(290, abs=1)
    assert one.ck42_swing_mv == pytest.approx(270, abs=1)
    assert zero.ck84_swing_mv == pytest.approx(380, abs=1)
    assert zero.ck168_swing_mv == pytest.approx(420, abs=1)
    assert zero.final.hold_ps == pytest.approx(25, abs=0.3)
    assert zero.final.setup_ps == pytest.approx(55, abs=0.3)
    assert one.final.hold_ps == pytest.approx(30, abs=0.3)
    assert one.final.setup_ps == pytest.approx(50, abs=0.3)
    assert min(zero.feed.setup_ps, zero.feed.hold_ps) == pytest.approx(80, abs=0.5)


def test_printed_names_carry_each_lane_figure():
    time, wave = pair_wave(lanes=({"hold": 25e-12}, {"hold": 30e-12}))
    printed = pairclock.printed(pairclock.figures_of(time, wave))
    assert printed["final_hold_lane0_ps"] == pytest.approx(25, abs=0.3)
    assert printed["final_hold_lane1_ps"] == pytest.approx(30, abs=0.3)
    assert printed["ckf_shared_swing_mv"] == pytest.approx(320, abs=1)
    for lane in pairclock.LANES:
        for name in ("ckf_swing", "ck42_swing", "final_setup", "final_hold", "ck84_swing", "ck168_swing"):
            assert any(key.startswith(f"{name}_lane{lane}_") for key in printed)


def test_a_stopped_lane_clock_fails():
    time, wave = pair_wave()
    wave["ck42p_1"] = np.full(time.shape, 0.6)
    wave["ck42n_1"] = np.full(time.shape, 0.4)
    with pytest.raises(ValueError, match="lane 1 ck42"):
        pairclock.figures_of(time, wave)


def test_a_missing_column_fails():
    time, wave = pair_wave()
    del wave["odd_0"]
    with pytest.raises(KeyError):
        pairclock.figures_of(time, wave)


def test_centred_start_moves_the_data_by_its_offset():
    time, wave = pair_wave()
    late = {f"{name}_{lane}": data(time, [k * 2 * CKF + 12e-12 for k in range(12 + index, 26, 2)])
            for lane in pairclock.LANES for index, name in enumerate(("s8_0", "s8_2", "s8_1", "s8_3"))}
    assert pairclock.centred_start(time, wave, 1.9e-9) == pytest.approx(1.9e-9, abs=0.2e-12)
    assert pairclock.centred_start(time, {**wave, **late}, 1.9e-9) == pytest.approx(1.888e-9, abs=0.2e-12)


# WAVEFORM FILE

def write_wave(path, time, wave):
    names = pairclock.columns()
    rows = np.column_stack([time] + [wave[name] for name in names])
    np.savetxt(path, rows, header=" ".join(["time", *names]), comments="")


def test_waveform_file_round_trip(tmp_path):
    time, wave = pair_wave()
    write_wave(tmp_path / "wave.txt", time, wave)
    read_time, read = pairclock.read_waveform(tmp_path / "wave.txt")
    assert np.allclose(read["ckfp_1"], wave["ckfp_1"])
    assert np.allclose(read["s8_3_0"], wave["s8_3_0"])


def test_a_garbled_or_missing_waveform_file_fails(tmp_path):
    time, wave = pair_wave()
    path = tmp_path / "wave.txt"
    write_wave(path, time, wave)
    lines = path.read_text().splitlines()
    lines[100] = " ".join(lines[100].split()[:-1])
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(ValueError):
        pairclock.read_waveform(path)
    with pytest.raises(ValueError):
        pairclock.read_waveform(tmp_path / "none.txt")


# THE DECK AND ITS NETLIST

def kit_path():
    root = os.environ.get("PDK_ROOT")
    if not root:
        pytest.fail("PDK_ROOT is not set, and the kit's flip-flop netlist is needed")
    return Path(root) / dport.KIT_NETLIST


def bench_cells():
    config = tomllib.loads((ROOT / "signoff/lane.toml").read_text())
    benches = [bench for bench in config["bench"] if bench["name"] == "pair_clock"]
    assert len(benches) == 1
    return benches[0]["cell"]


@pytest.fixture(scope="module")
def cells(tmp_path_factory):
    """The pair_clock bench's cells as one netlist, the kit's flip-flop taken from the kit."""
    texts = []
    for cell in bench_cells():
        if cell.startswith("DFFHQNx1"):
            texts.append(dport.kit_cell(cell, kit_path()))
        else:
            texts.append((ROOT / "circuits" / f"{cell}.sp").read_text())
    path = tmp_path_factory.mktemp("cells") / "cells.spice"
    path.write_text("* cells\n" + "\n".join(texts) + "\n")
    return path


@pytest.fixture(scope="module")
def seeded(cells):
    return pairclock.seeded_netlist(cells, cells.parent)


def test_bench_lists_the_new_cells_and_the_library_too():
    listed = tomllib.loads((ROOT / "signoff/lane.toml").read_text())["library"]["cells"]
    for cell in ("spine", "local_buffer", "local_buffer_fast"):
        assert cell in bench_cells() and cell in listed


def test_deck_drives_clk_in_with_the_bench_clock(seeded, tmp_path):
    # The check knows clk_in by its name, so the seeded copy takes that name back
    renamed = tmp_path / "cells.spice"
    text = seeded.read_text()
    text = re.sub(r"(?m)^\.subckt clk_in (.*?)^\.ends clk_in$", "", text, flags=re.S)
    renamed.write_text(re.sub(r"\bclk_in__xclock__xclkin\b", "clk_in", text))
    (tmp_path / "header.spice").write_text("* corner\n.param vdd=0.7\n")
    deck = tmp_path / "pair_clock.sp"
    deck.write_text(pairclock.deck(tmp_path / "header.spice", renamed))
    assert benchclock.clock_faults(deck, ROOT) == []


def test_deck_instances_match_their_cells(seeded, tmp_path):
    (tmp_path / "header.spice").write_text("* corner\n.param vdd=0.7\n")
    deck = tmp_path / "pair_clock.sp"
    deck.write_text(pairclock.deck(tmp_path / "header.spice", seeded))
    parsed = netlist.read(deck, ROOT)
    instances = [tokens for name, tokens in parsed.top if name[0].upper() == "X"]
    assert len(instances) == 1 + len(pairclock.LANES) * 11
    for tokens in instances:
        cell = parsed.subcircuits[netlist.instance_target(tokens)]
        assert len(tokens) - 2 == len(cell.ports), tokens[0]
    assert netlist.ip_violations(parsed, top="tx_pair") == []
    assert [e for e, _ in parsed.top if e[0].upper() in netlist.IDEAL_ELEMENTS] == []


def test_each_lane_takes_its_own_clocks(seeded, tmp_path):
    text = pairclock.deck(tmp_path / "header.spice", seeded)
    for lane in pairclock.LANES:
        s = f"_{lane}"
        final = next(line for line in text.splitlines() if line.startswith(f"Xfinal{s} "))
        assert final.split()[7:9] == [f"ckfp{s}", f"ckfn{s}"]
        serialiser = next(line for line in text.splitlines() if line.startswith(f"Xser4_0{s} "))
        # The 4:2 cells sample on the falling ck42 edge, as in the serialiser tree
        assert serialiser.split()[7:9] == [f"ck42n{s}", f"ck42p{s}"]


def test_parts_come_from_the_seeded_pair(seeded):
    found = pairclock.copies(seeded.read_text())
    assert found["clock"] == "tx_clock_shared__xclock"
    assert found[1]["final"] == "final_stage__xdata1__xfinal"
    assert found[0]["ckfbuffer"] == "local_buffer_fast__xckfbuffer0"
    assert found[1]["mainlast"] == "predriver_last__xdata1__xdriver__xmainlast"


def test_parts_follow_the_cell_that_the_pair_places(seeded):
    text = re.sub(r"(?m)^(Xckfbuffer1 .*) local_buffer_fast__xckfbuffer1$", r"\1 local_buffer__xck42buffer1",
                  seeded.read_text())
    assert pairclock.copies(text)[1]["ckfbuffer"] == "local_buffer__xck42buffer1"


def test_a_missing_part_fails(seeded):
    text = seeded.read_text()
    with pytest.raises(ValueError, match="xfinal"):
        pairclock.copies(re.sub(r"(?m)^Xfinal (.*) final_stage__xdata1__xfinal$", r"Xlast \1 final_stage__xdata1__xfinal",
                                text))
    with pytest.raises(ValueError, match="no cell"):
        pairclock.copies(re.sub(r"(?im)^\.subckt spine__xspine0\b", ".subckt renamed", text))


def draws(text, cell):
    """delvtrand of each device line inside one subcircuit."""
    body = re.search(rf"(?ims)^\.subckt {re.escape(cell)}\s.*?^\.ends", text).group(0)
    return [float(value) for value in re.findall(r"delvtrand=(\S+)", body)]


def test_lanes_carry_the_single_lane_draws_of_their_seeds(cells, seeded, tmp_path):
    lane_levels = [ROOT / level for level in lanedeck.LEVELS]
    single = {seed: mismatch.write([cells, *lane_levels], seed, tmp_path / f"lane{seed}.spice").read_text()
              for seed in pairclock.SEEDS}
    pair = seeded.read_text()
    for lane, seed in zip(pairclock.LANES, pairclock.SEEDS):
        for part in ("cml_latch_fast__xdata{}__xfinal__xhold_even", "cml_latch__xdata{}__xtree__xser4_1__xhold_a",
                     "predriver_last__xdata{}__xdriver__xmainlast", "bias_replica__xdata{}__xreplica"):
            found = draws(pair, part.format(lane))
            assert found and found == draws(single[seed], part.format(""))
    for part in ("rate_mux__xclock__xratemux", "div2__xclock__xprescale"):
        assert draws(pair, part) and draws(pair, part) == draws(single[1], part)
    assert draws(pair, "local_buffer_fast__xckfbuffer0") != draws(pair, "local_buffer_fast__xckfbuffer1")


# THE PAIR LEVEL

def ports(path, cell):
    text = Path(path).read_text()
    return re.search(rf"(?im)^\.subckt {cell} (.*)$", text).group(1).split()


def test_pair_ports_follow_the_lane():
    lane = ports(ROOT / "circuits/levels/tx_lane.sp", "tx_lane")
    group = lane[lane.index("rst") + 1:lane.index("wclk")] + lane[lane.index("half") + 1:]
    expected = ["vdd", "vss", "ckp", "ckn", "iref", "rst", "half", "wclk"]
    expected += [f"{name}_0" for name in group] + [f"{name}_1" for name in group]
    assert ports(ROOT / "circuits/levels/tx_pair.sp", "tx_pair") == expected
    assert expected[8] == "d15_0" and expected[-1] == "txn_1"


def test_pair_instances_in_their_order_and_the_pads_coupled():
    parsed = netlist.read(ROOT / "circuits/levels/tx_pair.sp", ROOT, title=False)
    names = [name.lower() for name, _ in parsed.subcircuits["tx_pair"].elements]
    assert names[:2] == ["xclock", "xdata0"] and names[-1] == "xdata1"
    coupling = [tokens for name, tokens in parsed.subcircuits["tx_pair"].elements if name[0].upper() == "C"]
    assert [t[1:4] for t in coupling] == [["txn_0", "txp_1", "{5f*cscale}"]]


# SPINE

def layer_rc(layer):
    home = os.environ.get("FLOW_HOME")
    if not home:
        pytest.fail("FLOW_HOME is not set, and the flow's layer table is needed")
    text = (Path(home) / "platforms/asap7/setRC.tcl").read_text()
    match = re.search(rf"set_layer_rc -layer {layer} -resistance (\S+) -capacitance (\S+)", text)
    assert match, f"no {layer} in the flow's layer table"
    return float(match.group(1)) * 1e3, float(match.group(2)) * 1e-15   # ohm and F a um


def spine_wires(text):
    values = {}
    for line in text.splitlines():
        found = re.match(r"([RC])s\d+_(\w+) \S+ \S+ \{([0-9.]+)(f?)\*wirescale\}", line)
        if found:
            kind, wire, number, unit = found.groups()
            entry = values.setdefault(wire, {"R": [], "C": []})
            entry[kind].append(float(number) * (1e-15 if unit else 1.0))
    return values


def test_spine_is_twenty_um_of_m6_from_the_flow():
    ohm, farad = layer_rc("M6")
    wires = spine_wires((ROOT / "circuits/spine.sp").read_text())
    assert set(wires) == {"ckfp", "ckfn", "ck42p", "ck42n", "ck84p", "ck84n", "ck168p", "ck168n", "wclk", "vbcs"}
    for wire, entry in wires.items():
        assert len(entry["R"]) >= 4, wire
        assert sum(entry["R"]) == pytest.approx(20 * ohm, rel=1e-3), wire
        assert sum(entry["C"]) == pytest.approx(20 * farad, rel=1e-3), wire


def test_spine_reader_sees_a_wire_on_another_layer():
    ohm, _ = layer_rc("M2")
    text = (ROOT / "circuits/spine.sp").read_text().replace("{59.31*wirescale}", "{231.2*wirescale}")
    assert sum(spine_wires(text)["ckfp"]["R"]) == pytest.approx(20 * ohm, rel=1e-3)


# BENCH SCRIPT

def test_bench_outside_signoff_fails():
    environment = {k: v for k, v in os.environ.items() if not k.startswith("SIGNOFF_")}
    done = subprocess.run([sys.executable, str(ROOT / "benches/pair_clock.py")], cwd=ROOT, env=environment,
                          capture_output=True, text=True)
    assert done.returncode != 0
    assert "SIGNOFF_HEADER" in done.stderr + done.stdout


# CROSSED CORNERS

PAIR_LOG = """pair_clock: corner ss, seeds 1 and 2, 1 run(s), 4:2 data from 1.9000 ns, 64 CPU s
ckf_shared_swing_mv = 292.1
ck42_shared_swing_mv = 301.5
ckf_swing_lane0_mv = 275.7
ck42_swing_lane0_mv = 279.7
final_setup_lane0_ps = 44.0
final_hold_lane0_ps = 30.3
ck84_swing_lane0_mv = 341.3
ck168_swing_lane0_mv = 379.4
wclk_swing_lane0_v = 0.67
feed_margin_lane0_ps = 69.5
ckf_swing_lane1_mv = 276.0
ck42_swing_lane1_mv = 274.3
final_setup_lane1_ps = 45.7
final_hold_lane1_ps = 31.1
ck84_swing_lane1_mv = 341.3
ck168_swing_lane1_mv = 379.4
wclk_swing_lane1_v = 0.67
feed_margin_lane1_ps = 70.0
cpu_seconds = 64
"""


def crossed_case(name):
    return next(case for case in crossed.CASES if case.name == name)


def test_crossed_judges_the_pair_clock_log():
    verdict = crossed.judge("pair_clock", crossed_case("ss"), crossed.read_log(PAIR_LOG), 0)
    assert verdict.passed, verdict.failures
    assert verdict.values["ck42_swing_lane1_mv"] == pytest.approx(274.3)


@pytest.mark.parametrize("line, short", [
    ("ckf_swing_lane1_mv = 276.0", "ckf_swing_lane1_mv = 249.0"),
    ("final_hold_lane0_ps = 30.3", "final_hold_lane0_ps = 7.5"),
    ("ck84_swing_lane1_mv = 341.3", "ck84_swing_lane1_mv = 240.0"),
    ("ck42_shared_swing_mv = 301.5", "ck42_shared_swing_mv = 200.0"),
])
def test_crossed_fails_a_short_pair_clock_figure(line, short):
    verdict = crossed.judge("pair_clock", crossed_case("ss"), crossed.read_log(PAIR_LOG.replace(line, short)), 0)
    assert not verdict.passed
    assert any(f.startswith(short.split()[0]) for f in verdict.failures)


def test_crossed_fails_a_missing_pair_clock_figure_or_run():
    text = PAIR_LOG.replace("final_hold_lane1_ps = 31.1\n", "")
    verdict = crossed.judge("pair_clock", crossed_case("ss"), crossed.read_log(text), 0)
    assert "final_hold_lane1_ps missing" in verdict.failures
    assert not crossed.judge("pair_clock", crossed_case("ss"), crossed.read_log(PAIR_LOG), 1).passed


def test_crossed_runs_the_pair_clock_through_signoff_with_the_crossing():
    line = crossed.command_line("pair_clock", crossed_case("ss_low_passives"), Path("out"))
    assert line[:5] == ["signoff", "sim", str(crossed.CONFIGURATION), "pair_clock", "--corner"]
    assert line[5] == "ss"
    settings = [line[k + 1] for k, word in enumerate(line) if word == "--at"]
    assert settings == ["temp=125", "vdd=0.665", "rscale=0.85", "cscale=0.85"]
    assert crossed.command_line("pair_clock", crossed_case("tt"), Path("out")).count("--at") == 0


def test_crossed_reads_exactly_one_command_log(tmp_path):
    with pytest.raises(FileNotFoundError):
        crossed.command_log(tmp_path, "pair_clock")
    for folder in ("ss", "ss_temp_-40"):
        (tmp_path / "spec" / "pair_clock" / folder).mkdir(parents=True)
        (tmp_path / "spec" / "pair_clock" / folder / "command.log").write_text(PAIR_LOG)
        if folder == "ss":
            assert crossed.command_log(tmp_path, "pair_clock").parent.name == "ss"
    with pytest.raises(FileNotFoundError):
        crossed.command_log(tmp_path, "pair_clock")


def test_crossed_judges_a_pair_clock_folder_again(tmp_path):
    rundir = tmp_path / "pair_clock.ss"
    rundir.mkdir()
    (rundir / "run.log").write_text(PAIR_LOG)
    (rundir / "exit_code").write_text("0\n")
    verdict = crossed.run_command("pair_clock", crossed_case("ss"), tmp_path, {}, threading.Lock(), rerun=False)
    assert verdict.passed, verdict.failures
    (rundir / "exit_code").unlink()
    verdict = crossed.run_command("pair_clock", crossed_case("ss"), tmp_path, {}, threading.Lock(), rerun=False)
    assert not verdict.passed


def test_crossed_fingerprints_the_pair_clock_files():
    files = crossed.command_files("pair_clock")
    for path in ("benches/pair_clock.py", "lanedriver/pairclock.py", "circuits/spine.sp",
                 "circuits/local_buffer_fast.sp", "circuits/levels/tx_pair.sp", "circuits/levels/tx_clock_shared.sp"):
        assert path in files
    assert all((ROOT / path).exists() for path in files)


def test_pair_levels_put_the_shared_clock_and_tx_pair_in_the_place_of_tx_lane():
    assert pairclock.LEVELS == [*lanedeck.LEVELS[:-1], "circuits/levels/tx_clock_shared.sp", "circuits/levels/tx_pair.sp"]
    assert lanedeck.LEVELS[-1] == "circuits/levels/tx_lane.sp"
    assert "circuits/levels/tx_pair.sp" in pairclock.LEVELS
    assert all((ROOT / level).is_file() for level in pairclock.LEVELS)
