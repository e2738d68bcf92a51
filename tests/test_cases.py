# Review case runs

from characterize import cases


def test_missing_netlist_fails(tmp_path):
    status = cases.main(["--netlists", str(tmp_path / "{cell}.spice"), "--work", str(tmp_path)])
    print("a missing netlist gives status", status)
    assert status == 1


def test_decks_cover_three_temperatures(tmp_path):
    for cell in ("sf_buf_1", "sf_bias"):
        (tmp_path / f"{cell}.spice").write_text(f".subckt {cell}\n.ends\n")
    decks = cases.s1_decks(str(tmp_path / "{cell}.spice"))
    assert [deck.name for deck in decks] == ["cases/s1/tt/-40", "cases/s1/tt/27", "cases/s1/tt/125"]
    assert all(".temp" in deck.circuit and "{vdd-0.90}" in deck.circuit for deck in decks)
