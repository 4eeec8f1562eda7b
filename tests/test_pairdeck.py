import re

import numpy as np
import pytest

from lanedriver import lanedeck, measure, pairdeck
from lanedriver.patterndeck import Codes

PRINTOUT = """iref_node = 4.1299549837e-01
vbcs = 4.4464974436e-01
vbref = 5.2628601519e-01
xbias.amptail = 1.2400000000e-01
xbias.common = 2.4600000000e-01
xbias.copyampsource = 1.7000000000e-01
xbias.copyamptail = 2.5400000000e-01
xbias.copydrain = 4.7700000000e-01
xbias.copymirror = 4.4900000000e-01
xbias.fold = 3.8931875217e-01
xbias.folddrain = 4.7700000000e-01
xbias.foldsource = 2.0000000000e-01
xbias.pcopysource = 6.2000000000e-01
xbias.pfoldsource = 6.2000000000e-01
xbias.refgate = 5.2628601862e-01
xbias.refsource = 3.7200000000e-01
xbias.mirror = 2.7800000000e-01
xbias.replica = 3.9600000000e-01
xbias.stage1 = 3.1800000000e-01
xbias.target = 4.0000000000e-01
"""

GROUP = " ".join(pairdeck.GROUP)


def levels(tmp_path, data0="ckf0p", txp0="txp_0", couple="Ccouple txn_0 txp_1 {5f*cscale}"):
    """A small tx_clock, tx_data and tx_pair with the real ports, wired as the pair's interface has it."""
    clock = ".subckt tx_clock vdd vss ckp ckn iref rst half ckfp ckfn ck42p ck42n ck84p ck84n ck168p ck168n wclk vbref vbcs\n.ends tx_clock\n"
    data = f".subckt tx_data vdd vss vbref ckfp ckfn ck42p ck42n ck84p ck84n ck168p ck168n wclk {GROUP}\n.ends tx_data\n"
    ports = " ".join(pairdeck.pair_ports()[:8] + [f"{name}_{lane}" for lane in (0, 1) for name in pairdeck.GROUP])
    ports = ports.replace("ckp_pad ckn_pad iref_node", "ckp ckn iref")

    def lane(index, ckf):
        group = " ".join(f"{name}_{index}" for name in pairdeck.GROUP)
        if index == 0:
            group = group.replace("txp_0", txp0)
        return (f"Xdata{index} vdd vss vbref {ckf} ckf{index}n ck42_{index}p ck42_{index}n ck84p ck84n ck168p "
                f"ck168n wclk {group} tx_data")
    pair = "\n".join([f".subckt tx_pair {ports}",
                      "Xclock vdd vss ckp ckn iref rst half ckfp ckfn ck42p ck42n ck84p ck84n ck168p ck168n wclk "
                      "vbref vbcsclock tx_clock",
                      lane(0, data0), lane(1, "ckf1p"),
                      couple, ".ends tx_pair", ""])
    files = []
    for name, text in (("tx_clock.sp", clock), ("tx_data.sp", data), ("tx_pair.sp", pair)):
        (tmp_path / name).write_text(text)
        files.append(tmp_path / name)
    return files


# PORTS AND NETS

def test_ports_follow_the_pair_interface():
    ports = pairdeck.pair_ports()
    assert ports[:8] == ["vdd", "vss", "ckp_pad", "ckn_pad", "iref_node", "rst", "half", "wclk"]
    assert len(ports) == 8 + 2 * 57
    assert ports[8] == "d15_0" and ports[8 + 16] == "idle_0" and ports[8 + 56] == "txn_0"
    assert ports[8 + 57] == "d15_1" and ports[-1] == "txn_1" and ports[-2] == "txp_1"
    assert ports.index("calmask0_1") - ports.index("calmask11_1") == 11
    assert ports.index("trim0_0") + 5 == ports.index("txp_0")


def test_inner_nets_come_from_the_instance_lines(tmp_path):
    nets = pairdeck.pair_nets(levels(tmp_path), tmp_path)
    assert nets.vbref == "xpair.vbref" and nets.clock_vbcs == "xpair.vbcsclock"
    assert nets.ckf == ("xpair.ckf0p", "xpair.ckf1p")
    assert nets.lane_vbcs == ("xpair.xdata0.vbcs", "xpair.xdata1.vbcs")


def test_each_lane_tree_is_recorded_on_its_own_clocks(tmp_path):
    nets = pairdeck.pair_nets(levels(tmp_path), tmp_path)
    assert nets.tree_clocks[0] == {"ck84": ("xpair.ck84p", "xpair.ck84n"), "ck42": ("xpair.ck42_0p", "xpair.ck42_0n")}
    assert nets.tree_clocks[1]["ck42"] == ("xpair.ck42_1p", "xpair.ck42_1n")
    column = dict(zip(pairdeck.WAVEFORM_COLUMNS, pairdeck.waveforms(nets)))
    assert column["lane1_ck42"] == "v(xpair.ck42_1p)-v(xpair.ck42_1n)"
    assert column["lane0_s16_6"] == "v(xpair.xdata0.xtree.s16_6p)-v(xpair.xdata0.xtree.s16_6n)"
    assert column["lane1_s8_2"] == "v(xpair.xdata1.xtree.s8_2p)-v(xpair.xdata1.xtree.s8_2n)"
    text = pairdeck.deck(pairdeck.PairSetup(words=16), "header.spice", "cells.spice", nets)
    saved = next(line for line in text.splitlines() if line.startswith(".save")).split()
    assert {"v(xpair.ck42_1n)", "v(xpair.xdata1.xtree.s16_0p)", "v(xpair.xdata0.xtree.s8_3n)"} <= set(saved)
    assert not any("-" in name for name in saved)


def test_the_pad_coupling_is_found_with_its_value(tmp_path):
    coupling = pairdeck.pair_nets(levels(tmp_path), tmp_path).coupling
    assert coupling.farads == pytest.approx(5e-15)
    assert coupling.pads == ((0, 1), (1, 0))
    other = pairdeck.pair_nets(levels(tmp_path, couple="Cpads txp_1 txn_0 {0.012p*cscale}"), tmp_path).coupling
    assert other.farads == pytest.approx(12e-15) and other.pads == ((1, 0), (0, 1))


@pytest.mark.parametrize("couple", ["", "Ccouple txn_0 txp_1 5f", "Ccouple txn_0 txp_0 {5f*cscale}",
                                    "Ca txn_0 txp_1 {5f*cscale}\nCb txp_0 txn_1 {5f*cscale}"])
def test_a_missing_odd_or_second_coupling_fails(tmp_path, couple):
    with pytest.raises(ValueError):
        pairdeck.pair_nets(levels(tmp_path, couple=couple), tmp_path)


def test_a_net_on_a_pair_port_keeps_the_deck_name(tmp_path):
    assert pairdeck.pair_nets(levels(tmp_path, data0="wclk"), tmp_path).ckf[0] == "wclk"


def test_a_lane_on_the_wrong_pad_fails(tmp_path):
    with pytest.raises(ValueError, match="txp"):
        pairdeck.pair_nets(levels(tmp_path, txp0="txn_1"), tmp_path)


def test_a_missing_pair_fails(tmp_path):
    files = levels(tmp_path)
    with pytest.raises(ValueError, match="tx_pair"):
        pairdeck.pair_nets(files[:2], tmp_path)
    with pytest.raises(FileNotFoundError):
        pairdeck.pair_nets([tmp_path / "none.sp"], tmp_path)


# BIAS START

def test_bias_start_covers_the_clock_bias_and_both_replica_loops(tmp_path):
    start = pairdeck.bias_start(lanedeck.bias_values(PRINTOUT), pairdeck.pair_nets(levels(tmp_path), tmp_path))
    assert start["iref_node"] == pytest.approx(0.41299549837)
    assert start["xpair.vbref"] == pytest.approx(0.52628601519)
    assert start["xpair.vbcsclock"] == pytest.approx(0.44464974436)
    assert start["xpair.xclock.xbias.fold"] == pytest.approx(0.38931875217)
    for lane in (0, 1):
        assert start[f"xpair.xdata{lane}.vbcs"] == pytest.approx(0.44464974436)
        assert start[f"xpair.xdata{lane}.xreplica.stage1"] == pytest.approx(0.318)
        assert start[f"xpair.xdata{lane}.xreplica.target"] == pytest.approx(0.4)
        assert start[f"xpair.xdata{lane}.vbslice"] == pytest.approx(0.52628601519)
        assert start[f"xpair.xdata{lane}.xslicereference.fold"] == pytest.approx(0.38931875217)
    assert not any(name.startswith("xlane") for name in start)
    assert len(start) == 3 + 2 + 17 + 2 * 6 + 2 * (1 + len(lanedeck.SLICE_REFERENCE_NODES))


def test_bias_start_of_a_garbled_printout_fails(tmp_path):
    with pytest.raises(ValueError):
        pairdeck.bias_start(lanedeck.bias_values(PRINTOUT.replace("vbref =", "vbrefx =")),
                            pairdeck.pair_nets(levels(tmp_path), tmp_path))


# DECK

@pytest.fixture
def deck_text(tmp_path):
    nets = pairdeck.pair_nets(levels(tmp_path), tmp_path)
    setup = pairdeck.PairSetup(words=16, codes=(Codes(offset=-5, tap=3, cmptrim=2), Codes(offset=7, tap=-1, cmptrim=0)))
    setup.bias_start = pairdeck.bias_start(lanedeck.bias_values(PRINTOUT), nets)
    return setup, nets, pairdeck.deck(setup, "header.spice", "cells.spice", nets)


def data_level(text, name, word, setup):
    """Level of a data source during one word, read back from its pwl."""
    line = next(line for line in text.splitlines() if line.startswith(f"V{name} "))
    pairs = re.findall(r"(\S+) \{vdd\*(\d)\}", line.split("pwl(")[1])
    instant = setup.first_wclk_edge + word * lanedeck.WORD_PERIOD + setup.lane(0).data_delay + 0.2e-9
    level = int(pairs[0][1])
    for time, value in pairs:
        if float(time) <= instant:
            level = int(value)
    return level


def test_lane_1_sends_lane_0s_words_four_words_later(deck_text):
    setup, _, text = deck_text
    lane0 = measure.prbs7(16 * 16, 0x7F)
    lane1 = measure.prbs7(16 * 16, pairdeck.LANE1_STATE)
    assert np.array_equal(lane1[64:], lane0[:-64])
    # pair_ctrl's lane 1 history at reset, bit 30 newest, holds the state in its seven newest bits
    newest = (0x70BE5734 >> 24) & 0x7F
    assert pairdeck.LANE1_STATE == sum(((newest >> (6 - k)) & 1) << k for k in range(7))
    for word in (0, 3, 9):
        for bit in (0, 7, 15):
            assert data_level(text, f"d{bit}_0", word, setup) == lane0[16 * word + bit]
            # Lane 1 sends the complement
            assert data_level(text, f"d{bit}_1", word, setup) == 1 - lane1[16 * word + bit]
    assert not np.array_equal(setup.bits(0), setup.bits(1))


def test_lane_1_complement_matches_no_shift_of_lane_0():
    setup = pairdeck.PairSetup(words=16)
    lane0, lane1 = setup.bits(0).astype(int), setup.bits(1).astype(int)
    assert np.array_equal(lane1, 1 - measure.prbs7(16 * 16, pairdeck.LANE1_STATE))
    for shift in range(127):
        agree = np.count_nonzero(lane0[shift:shift + 127] == lane1[:127])
        # An inverted match at most, which the bit check counts as all errors
        assert agree < 127


def test_calibration_steps_drive_lane_0_calmask_and_post_alone(tmp_path):
    nets = pairdeck.pair_nets(levels(tmp_path), tmp_path)
    mask = 0b111111111000
    setup = pairdeck.PairSetup(words=16, steps=((8e-9, mask, "0000"), (9e-9, 0, "0111")))
    lines = pairdeck.deck(setup, "header.spice", "cells.spice", nets).splitlines()
    source = next(line for line in lines if line.startswith("Vcalmask3_0 "))
    assert "pwl(0.000000e+00 {vdd*0} 8.000000e-09 {vdd*0} 8.018750e-09 {vdd*1} 9.000000e-09 {vdd*1} " \
           "9.018750e-09 {vdd*0})" in source
    # Slices 1 to 3 keep their main pairs
    assert next(line for line in lines if line.startswith("Vcalmask2_0 ")) == "Vcalmask2_0 calmask2_0 0 {vdd*0}"
    post = next(line for line in lines if line.startswith("Vpost0_0 "))
    assert "8.000000e-09 {vdd*1} 8.018750e-09 {vdd*0} 9.000000e-09 {vdd*0} 9.018750e-09 {vdd*1}" in post
    assert "Vpost3_0 post3_0 0 {vdd*0}" in lines
    assert "Vcalmask3_1 calmask3_1 0 {vdd*0}" in lines and "Vpost0_1 post0_1 0 {vdd*1}" in lines


def test_calibration_steps_out_of_order_fail(tmp_path):
    nets = pairdeck.pair_nets(levels(tmp_path), tmp_path)
    setup = pairdeck.PairSetup(words=16, steps=((9e-9, 1, "0000"), (8e-9, 0, "0111")))
    with pytest.raises(ValueError):
        pairdeck.deck(setup, "header.spice", "cells.spice", nets)


def test_each_lane_takes_its_own_codes(deck_text):
    _, _, text = deck_text
    level = {line.split()[0][1:]: line.split()[-1] for line in text.splitlines() if line.startswith("V")}
    # Lane 0 offset -5 is sign 1 and magnitude 00101, lane 1 offset 7 sign 0 and 00111
    assert [level[f"off{k}_0"] for k in range(5, -1, -1)] == ["{vdd*1}", "{vdd*0}", "{vdd*0}", "{vdd*1}",
                                                             "{vdd*0}", "{vdd*1}"]
    assert [level[f"off{k}_1"] for k in range(5, -1, -1)] == ["{vdd*0}", "{vdd*0}", "{vdd*0}", "{vdd*1}",
                                                             "{vdd*1}", "{vdd*1}"]
    assert level["tap5_1"] == "{vdd*1}" and level["tap0_1"] == "{vdd*1}" and level["tap5_0"] == "{vdd*0}"
    assert level["trim1_0"] == "{vdd*1}" and level["trim1_1"] == "{vdd*0}"
    assert [level[f"post{k}_1"] for k in range(3, -1, -1)] == ["{vdd*0}", "{vdd*1}", "{vdd*1}", "{vdd*1}"]
    assert level["idle_0"] == "0" and level["idle_1"] == "0"


def test_deck_holds_one_pair_two_channels_and_both_bias_loops(deck_text):
    setup, nets, text = deck_text
    lines = text.splitlines()
    pair = [line for line in lines if line.startswith("Xpair ")]
    assert len(pair) == 1 and pair[0].split()[1:-1] == pairdeck.pair_ports() and pair[0].endswith(" tx_pair")
    assert [line for line in lines if line.startswith("Xchannel")] == [
        "Xchannel_0 txp_0 txn_0 rxp_0 rxn_0 channel", "Xchannel_1 txp_1 txn_1 rxp_1 rxn_1 channel"]
    assert sum(line.startswith("Vclkp ") for line in lines) == 1
    initial = next(line for line in lines if line.startswith(".ic "))
    assert "v(xpair.xdata1.xreplica.amptail)=0.124" in initial and "v(xpair.xclock.xbias.fold)=0.389319" in initial
    tran = next(line for line in lines if line.startswith(".tran"))
    assert float(tran.split()[2]) == pytest.approx(setup.first_wclk_edge + 17 * lanedeck.WORD_PERIOD, rel=1e-4)
    written = next(line for line in lines if line.startswith("wrdata")).split()[2:]
    assert written == pairdeck.waveforms(nets) + pairdeck.tail_currents(1)
    assert len(pairdeck.tail_currents(1)) == 16 and "@n.xpair.xdata1.xdriver.xslice12.nposttail[ids]" in written


def test_wake_drops_idle_of_lane_0_alone(tmp_path):
    nets = pairdeck.pair_nets(levels(tmp_path), tmp_path)
    setup = pairdeck.PairSetup(words=16, wake=7.387e-9)
    text = pairdeck.deck(setup, "header.spice", "cells.spice", nets)
    source = next(line for line in text.splitlines() if line.startswith("Vidle_0 "))
    assert "pwl(0 {vdd} 7.3870e-09 {vdd} 7.4057e-09 0)" in source
    assert "Ridle_0 idle_0_src idle_0 100" in text.splitlines()
    assert "Vidle_1 idle_1 0 0" in text.splitlines()


# WAVEFORMS

def test_waveforms_are_read_by_column(tmp_path):
    columns = len(pairdeck.WAVEFORM_COLUMNS) + len(pairdeck.tail_currents(1))
    rows = [" ".join(f"{t:.3e} {t * (k + 1):.4e}" for k in range(columns)) for t in (0.0, 1e-12, 2e-12)]
    (tmp_path / "pair.txt").write_text("\n".join(rows) + "\n")
    time, signals = pairdeck.read_waveforms(tmp_path / "pair.txt")
    assert signals["ckf1"][2] == pytest.approx(2e-12 * (pairdeck.WAVEFORM_COLUMNS.index("ckf1") + 1))
    tx, total = (pairdeck.WAVEFORM_COLUMNS.index(name) + 1 for name in ("tx1", "sum1"))
    assert signals["p1"][2] == pytest.approx(2e-12 * (total + tx) / 2)
    assert signals["n1"][2] == pytest.approx(2e-12 * (total - tx) / 2)
    first = len(pairdeck.WAVEFORM_COLUMNS) + 1
    assert signals["lane1_slice"][2] == pytest.approx(2e-12 * sum(range(first, columns + 1)))


def test_a_short_waveform_row_fails(tmp_path):
    (tmp_path / "pair.txt").write_text("0 1 0 2\n")
    with pytest.raises(ValueError):
        pairdeck.read_waveforms(tmp_path / "pair.txt")


def test_pair_deck_drives_clk_in_with_the_bench_clock(tmp_path):
    from lanedriver import benchclock

    (tmp_path / "header.spice").write_text("* corner\n.param vdd=0.7\n")
    (tmp_path / "cells.spice").write_text("* cells\n" + "".join(f".include {level}\n" for level in pairdeck.LEVELS))
    nets = pairdeck.pair_nets()
    deck = tmp_path / "pair.sp"
    deck.write_text(pairdeck.deck(pairdeck.PairSetup(), tmp_path / "header.spice", tmp_path / "cells.spice", nets))
    assert benchclock.clock_faults(deck, pairdeck.ROOT) == []
