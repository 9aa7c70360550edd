import pytest

from anvet.ramp import seed_deck
from anvet.ramp.seed_deck import SeedDeckError

NETLIST = """CMOS_Delay_vs_VCC
*  1200ps at 6 stages at 3V
VCC       VCC    0      PWL     ( 0 3 100n 5 )
VCLK      VCLK   0      DC 0    PULSE( 0  1 1p 6p  6p  4n 8n )
BIN       VIN    0      V =     V(VCC)*u( V(VCLK)-.5)
R1        VIN    VR7    1k
.tran     10p    100n   0       10p        UIC
{control}
.end
"""
CONTROL = """.control
run
plot vin vr7
.endc"""


def test_seed_deck_drops_only_its_start_up_edge(tmp_path):
    result = seed_deck.run(seed_deck.FIXTURE, tmp_path)
    found = result.scan

    # the start-up edge
    assert len(found.dropped) == 1
    dropped = found.dropped[0]
    assert dropped.reason.startswith("first reference edge")
    assert all(dropped.reference < point.reference for point in found.points)

    # every other edge
    assert found.failures == []
    assert found.unpaired == []
    assert found.series("rise") and found.series("fall")
    assert all(3.0 <= point.vdd <= 5.0 for point in found.points)


def test_fixture_without_the_netlist_section_fails():
    text = "PropDelay_vs_VCC\n\n" + NETLIST.format(control=CONTROL)
    with pytest.raises(SeedDeckError, match="no Full_Netlist_For_Copy_Paste section"):
        seed_deck.seed_deck(text)


def test_netlist_without_a_control_block_fails():
    text = "===========Full_Netlist_For_Copy_Paste======================\n" + NETLIST.format(control="")
    with pytest.raises(SeedDeckError, match="holds no .control block"):
        seed_deck.seed_deck(text)


def test_netlist_section_gives_its_clock_period_and_the_engine_control():
    text = "===========Full_Netlist_For_Copy_Paste======================\n" + NETLIST.format(control=CONTROL)
    seed = seed_deck.seed_deck(text)
    assert seed.period == pytest.approx(8e-9)
    assert seed.annotated == [(6, 3.0, pytest.approx(1200e-12))]
    assert "plot" not in seed.deck
    assert "wrdata vectors.txt v(vcc) v(vin) v(vr7)" in seed.deck
    assert seed.deck.startswith("CMOS_Delay_vs_VCC\n") and seed.deck.rstrip().endswith(".end")
