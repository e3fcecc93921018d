"""Bit map of the four demuxes."""

from imphase.bitmap import BITMAP, WORD_UI, data_word, serial_order


def test_every_output_is_mapped():
    print("sixteen outputs named")
    assert sorted(BITMAP) == sorted([f"dq{i}" for i in range(8)] + [f"eq{i}" for i in range(8)])


def test_data_offsets_cover_the_word_once():
    print("data offsets 0..7 once each")
    offsets = sorted(BITMAP[f"dq{i}"][0] for i in range(8))
    assert offsets == [float(i) for i in range(WORD_UI)]


def test_edge_offsets_sit_between_bits():
    print("edge offsets 0.5..7.5 once each")
    offsets = sorted(BITMAP[f"eq{i}"][0] for i in range(8))
    assert offsets == [i + 0.5 for i in range(WORD_UI)]


def test_d0_carries_even_bits_in_tree_order():
    print("D0 q0..q3 on bits 0, 4, 2, 6 and D1 on odd bits")
    assert [BITMAP[f"dq{i}"][0] for i in range(4)] == [0.0, 4.0, 2.0, 6.0]
    assert all(BITMAP[f"dq{i}"][0] % 2 == 1 for i in range(4, 8))


def test_release_chain_spacing():
    print("D1, E0 and E1 start 3, 6.5 and 9.5 UI after D0, modulo the word")
    for i in range(4):
        d0 = BITMAP[f"dq{i}"][0]
        assert (BITMAP[f"dq{i + 4}"][0] - d0) % WORD_UI == 3.0
        assert (BITMAP[f"eq{i}"][0] - d0) % WORD_UI == 6.5
        assert (BITMAP[f"eq{i + 4}"][0] - d0) % WORD_UI == 1.5


def test_serial_order_interleaves_data_and_edges():
    order = serial_order()
    assert order[:4] == ["dq0", "eq2", "dq7", "eq4"]
    assert [name[:2] for name in order] == ["dq", "eq"] * 8


def test_word_assembly_takes_early_bits_from_the_earlier_capture():
    print("word from two captures")
    word = list(range(8))
    later = {f"dq{i}": word[int(BITMAP[f'dq{i}'][0])] for i in range(8)}
    earlier = dict(later)
    for i in range(8):
        if BITMAP[f"dq{i}"][1] == -1:
            later[f"dq{i}"] = -1
    assert data_word((earlier, later)) == word
    assert data_word((later, earlier)) != word
