# ---------------------------------------------------------------------------
# test_zfit_deck.py: decks/ac_pair.sp in ngspice, against hand calculations
# ---------------------------------------------------------------------------

import math

import pytest

from abrix import cells, jobs, kit, netlist, zfit

NETWORK = {network.name: network for network in zfit.NETWORKS}


def simulated(batch, tmp_path):
    results = jobs.run(batch, tmp_path / "build", workers=2, progress=False)
    for result in results:
        assert result.ok, result.error
    return results


def test_every_synthetic_network_recovered_through_the_deck(tmp_path):
    networks = list(zfit.NETWORKS)
    results = simulated([zfit.network_job(network) for network in networks], tmp_path)
    for network, result in zip(networks, results):
        errors, rule = zfit.recovered(network, zfit.network_reduce(network, result))
        assert rule, network.name
        assert max(errors.values()) < 1e-6, (network.name, errors)


def test_differential_drive_of_a_network_by_hand(tmp_path):
    # the cap network driven at +1/2 and -1/2: by hand at 5 GHz, w C = 1.5708e-2 S for 0.5 pF, so
    # Y_series = 1/150 + j 1.5708e-2 and Y_comm = 1/50 + j 1.5708e-2; the current into pad P is
    # Y_series + Y_comm / 2 = 1.6667e-2 + j 2.3562e-2 S, and Z_dd = 20.01 - j 28.29 ohm
    text = zfit.deck(zfit.network_lines(NETWORK["cap"]), "hand", zfit.SYNTHETIC_FREQUENCY, drive="differential")
    result, = simulated([jobs.DeckJob(text, "hand", zfit.VECTORS)], tmp_path)
    found = zfit.differential_impedance(result, zfit.SYNTHETIC_FREQUENCY)
    assert found.real == pytest.approx(20.01, abs=0.02)
    assert found.imag == pytest.approx(-28.29, abs=0.02)


def test_deck_jobs_of_the_same_circuit_share_a_session_and_differ_by_control():
    one = zfit.deck(zfit.network_lines(NETWORK["rx"]), "a", 5e9, drive="single")
    two = zfit.deck(zfit.network_lines(NETWORK["rx"]), "a", 5e9, drive="differential")
    assert jobs.DeckJob(one, "1", ()).filled()[1] == jobs.DeckJob(two, "2", ()).filled()[1]
    assert jobs.DeckJob(one, "1", ()).filled()[2] != jobs.DeckJob(two, "2", ()).filled()[2]


def test_deck_job_without_control_section_raises():
    with pytest.raises(jobs.JobError, match="no .control"):
        jobs.DeckJob("* title\nr1 a 0 1\n.end\n", "bad", ()).filled()


NODES = {"low": {"xdut.xipath_q0.xi106.xbuf_q0.in_b": 3.3, "open_in": 0.0},
         "high": {"xdut.xipath_q0.xi106.xbuf_q0.in_b": 0.0, "open_in": 1.8}}


def test_pad_pair_deck_has_two_pads_and_their_own_open_nodes(tmp_path):
    path, _ = netlist.write(cells.GPIOV2, tmp_path / "netlist")
    configuration, corner = cells.FIRST, kit.corner("tt")
    job = zfit.pair_job(configuration, corner, path.resolve(), "low", NODES)
    text = job.text
    lines = text.split("\n")
    padp = next(line for line in lines if line.startswith("xpadp "))
    padn = next(line for line in lines if line.startswith("xpadn "))
    assert " padp " in padp and " padn " not in padp and " padn " in padn
    assert "open_in_p" in padp and "open_in_n" in padn
    assert any(line.startswith("ropen_in_p ") for line in lines) and any(line.startswith("ropen_in_n ") for line in lines)
    assert "rterm    padp     padn 100" in text
    assert f"voe_n    oe_n     0 {corner.vccd:g}" in text
    assert ".nodeset v(xpadp.xipath_q0.xi106.xbuf_q0.in_b)=3.3" in lines and ".nodeset v(open_in_n)=0" in lines
    assert ".save i(vac) i(vdc) v(open_in_p) v(open_in_h_p) v(open_in_n) v(open_in_h_n)" in lines
    assert ".option klu keepopinfo" in lines and "op" not in lines
    assert {"op1.open_in_p", "op1.open_in_h_p", "op1.open_in_n", "op1.open_in_h_n"} <= set(job.vectors)
    single = zfit.pair_job(configuration, corner, path.resolve(), "high", NODES, pads=("p",)).text
    assert "xpadn" not in single and "rterm" not in single and ".nodeset v(open_in_p)=1.8" in single


def test_states_of_the_same_pair_are_two_circuits_and_drives_one(tmp_path):
    path, _ = netlist.write(cells.GPIOV2, tmp_path / "netlist")
    low = [zfit.pair_job(cells.FIRST, kit.corner("tt"), path.resolve(), "low", NODES, drive=drive)
           for drive in ("single", "differential", "common")]
    high = zfit.pair_job(cells.FIRST, kit.corner("tt"), path.resolve(), "high", NODES)
    assert len({"\n".join(job.filled()[1]) for job in low}) == 1
    assert low[0].filled()[1] != high.filled()[1]


def test_ff_in_low_state_is_set_and_confirmed(tmp_path):
    # at ff VDDIO / 2 lies 40 mV under Vinh, where the solver left alone lands with IN high
    path, _ = netlist.write(cells.GPIOV2, tmp_path / "netlist")
    configuration, corner = cells.FIRST, kit.corner("ff")
    input_only = cells.Configuration(cells.GPIOV2, "001", 0, 1)
    tt = kit.corner("tt")
    ff_path, lvttl_path = simulated([zfit.path_job(configuration, corner, path.resolve()),
                                     zfit.path_job(input_only, tt, path.resolve())], tmp_path)
    nodes = zfit.node_sets(ff_path, corner)
    for state in zfit.STATES:
        zfit.path_reached(nodes, state, corner)
    # VTRIP_SEL = 1 at tt: its band (about 1.18 V to 1.38 V) lies below VDDIO / 2, so the path's
    # low sample is in the high state, and only that one exists
    lvttl = zfit.node_sets(lvttl_path, tt)
    zfit.path_reached(lvttl, "high", tt)
    with pytest.raises(zfit.FitError, match="not low as set"):
        zfit.path_reached(lvttl, "low", tt)

    low, high = simulated([zfit.pair_job(configuration, corner, path.resolve(), state, nodes, pads=("p",))
                           for state in zfit.STATES], tmp_path)
    zfit.confirm_state(low, "low", corner, ("p",))
    zfit.confirm_state(high, "high", corner, ("p",))
    with pytest.raises(zfit.FitError, match="not high as set"):
        zfit.confirm_state(low, "high", corner, ("p",))
    c_low = zfit.fit(low, configuration.frequency).common[2]
    c_high = zfit.fit(high, configuration.frequency).common[2]
    assert 0.3e-12 < c_high < c_low < 1.2e-12
    assert c_low > 1.1 * c_high
