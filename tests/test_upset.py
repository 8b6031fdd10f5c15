"""What the DICE interlock buys (Lab 7): one struck storage node never flips sec_dicelat_1, while
the same charge flips the Lab 1 latch and two same-polarity DICE nodes struck together."""
from secells.char import upset

Q_FC = 50.0         # several times the single-node critical charge of sec_tglat_1 and sg13g2_dlhq_1


def test_dice_survives_one_struck_node(tmp_path):
    assert not upset.flips("sec_dicelat_1", [("X1", -1)], Q_FC, work=tmp_path)
    assert not upset.flips("sec_dicelat_1", [("X4", +1)], Q_FC, work=tmp_path)


def test_the_same_strike_flips_the_plain_latch(tmp_path):
    assert upset.flips("sec_tglat_1", [("X", -1)], Q_FC, work=tmp_path)


def test_two_same_polarity_nodes_flip_the_dice(tmp_path):
    """Negative control: the injection does reach the ring (X1 and X3 struck together flip it)."""
    assert upset.flips("sec_dicelat_1", [("X1", -1), ("X3", -1)], Q_FC, work=tmp_path)
