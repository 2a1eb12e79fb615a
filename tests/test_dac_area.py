"""Row dac.area: the DAC's layout bounding box, read two independent ways (Magic's box of the cell read back from the
GDS, and the .mag rectangles in Python), recorded for the unmet list at tt on the extracted view (the laid-out cell)."""
import pytest

from slope_pair.errors import SlopePairError
from slope_pair.signoff import area as A
from slope_pair.spec import Spec, record

SPEC = Spec()
AGREE = 1e-6  # relative: both read the same 5 nm grid; Magic's float scale leaves 1e-10


def boxes_agree(a: tuple, b: tuple, rel: float = AGREE) -> bool:
    """Every edge within rel of the larger box's size."""
    size = max(a[2] - a[0], a[3] - a[1], b[2] - b[0], b[3] - b[1])
    return size > 0 and all(abs(x - y) <= rel * size for x, y in zip(a, b))


def test_boxes_agree_inside_and_past_and_the_area_catches_a_factor_of_two():
    box = (-7.4, -2.6, 98.445, 67.55)
    assert boxes_agree(box, tuple(v + 1e-7 for v in box))
    assert not boxes_agree(box, (box[0], box[1], box[2] + 2e-4, box[3]))
    wide = (box[0], box[1], box[0] + 2 * (box[2] - box[0]), box[3])
    assert not boxes_agree(box, wide) and A.area_um2(wide) == pytest.approx(2 * A.area_um2(box))
    with pytest.raises(SlopePairError):
        A.area_um2((0.0, 0.0, 0.0, 1.0))


def test_mag_reader_refuses_a_cell_with_uses_and_reads_the_grid(tmp_path):
    flat = tmp_path / "a.mag"
    flat.write_text("magic\ntech sky130A\nmagscale 1 2\n<< metal1 >>\nrect 0 0 200 100\nrect -20 10 40 300\n")
    assert A.mag_bbox_um(flat) == pytest.approx((-0.1, 0.0, 1.0, 1.5))
    hier = tmp_path / "b.mag"
    hier.write_text(flat.read_text() + "use sub sub_0\n")
    with pytest.raises(SlopePairError):
        A.mag_bbox_um(hier)


@pytest.mark.slow
def test_dac_area_is_measured_two_ways_and_recorded():
    from slope_pair.flow import BlockViews

    views = BlockViews("dac", "test/dac_area")
    built = views.layout()
    work = views.folder("area")
    work.mkdir(parents=True, exist_ok=True)
    by_magic = A.magic_bbox_um(built, work)
    by_mag = A.mag_bbox_um(built.mag_dir / f"{built.cell}.mag")
    assert boxes_agree(by_magic, by_mag), (by_magic, by_mag)
    value = A.area_um2(by_magic)
    record("dac", "extracted", "tt", "dac.area", value, {"bbox_um": list(by_magic), "mag_bbox_um": list(by_mag)})
    print(f"\n  dac.area: {SPEC.check('dac.area', value).text}")
