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


def test_pad_pair_deck_has_two_pads_and_their_own_open_nodes(tmp_path):
    path, _ = netlist.write(cells.GPIOV2, tmp_path / "netlist")
    configuration, corner = cells.FIRST, kit.corner("tt")
    text = zfit.pair_job(configuration, corner, path.resolve()).text
    lines = text.split("\n")
    padp = next(line for line in lines if line.startswith("xpadp "))
    padn = next(line for line in lines if line.startswith("xpadn "))
    assert " padp " in padp and " padn " not in padp and " padn " in padn
    assert "open_in_p" in padp and "open_in_n" in padn
    assert any(line.startswith("ropen_in_p ") for line in lines) and any(line.startswith("ropen_in_n ") for line in lines)
    assert "rterm    padp     padn 100" in text
    assert f"voe_n    oe_n     0 {corner.vccd:g}" in text
    single = zfit.pair_job(configuration, corner, path.resolve(), pads=("p",)).text
    assert "xpadn" not in single and "rterm" not in single


@pytest.mark.parametrize("corner_name", ["tt"])
def test_pad_pair_through_the_method(tmp_path, corner_name):
    # the termination is seen as 100 ohm alone, and Z_comm of the pair as the single pad's
    path, _ = netlist.write(cells.GPIOV2, tmp_path / "netlist")
    configuration, corner = cells.FIRST, kit.corner(corner_name)
    pair, alone = simulated([zfit.pair_job(configuration, corner, path.resolve()),
                             zfit.pair_job(configuration, corner, path.resolve(), pads=("p",))], tmp_path)
    found = zfit.fit(pair, configuration.frequency)
    single = zfit.fit(alone, configuration.frequency)
    assert found.series[0] == "R" and found.series[1] == pytest.approx(100.0, rel=1e-6)
    assert single.series == ("open",)
    assert found.common[2] == pytest.approx(single.common[2], rel=1e-6)
    assert 0.3e-12 < found.common[2] < 1.2e-12
    assert math.isfinite(found.common[1]) and found.common[1] > 0
