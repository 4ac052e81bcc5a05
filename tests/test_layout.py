import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "layout"))
import kr_sense_slice as layout  # noqa: E402


def test_contact_rows_fill_the_diffusion():
    assert layout.contact_rows(420) == [125]
    rows = layout.contact_rows(1500)
    assert len(rows) == 4
    assert rows[0] - 60 == 1500 - 60 - (rows[-1] + layout.CONTACT)


def test_contact_rows_refuse_a_narrow_diffusion():
    with pytest.raises(ValueError):
        layout.contact_rows(280)


def test_pack_shares_a_track_only_when_spans_keep_apart():
    items = [(["a"], [(0, 1000)]), (["b"], [(1600, 3000)]), (["c"], [(1500, 2000)])]
    tracks, end = layout.pack(items, 4)
    assert tracks == {"a": 4, "c": 5, "b": 4}
    assert end == 6


def test_pack_keeps_a_mirrored_pair_on_one_track():
    items = [(["p", "n"], [(0, 1000), (5000, 6000)]), (["s"], [(2000, 4000)])]
    tracks, end = layout.pack(items, 0)
    assert tracks == {"p": 0, "n": 0, "s": 0}
    assert end == 1


def test_symmetric_tells_a_mirrored_set_from_a_shifted_one():
    assert layout.symmetric([1000, 9000, 5000], 5000)
    assert not layout.symmetric([1000, 8000], 5000)
    assert not layout.symmetric([2000, 9000], 5000)


def test_pair_nets_are_mirror_images_about_the_axis():
    tiers = layout.sense_slice()
    axis = tiers[0].axis
    seen = set()
    for tier in tiers:
        assert tier.bottom.axis == tier.top.axis == axis
        for row in (tier.bottom, tier.top):
            columns = {}
            for net, x, *_ in row.terminals:
                columns.setdefault(net, []).append(x)
            for plus, minus in (("INP", "INN"), ("dp", "dn"), ("outp", "outn"), ("DL", "DLB")):
                if plus in columns or minus in columns:
                    seen.add(plus)
                    mirrored = sorted(2 * axis - x for x in columns.get(minus, []))
                    assert sorted(columns.get(plus, [])) == pytest.approx(mirrored, abs=5)
    assert seen == {"INP", "dp", "outp", "DL"}

