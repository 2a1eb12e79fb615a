"""The datasheet writer: every measured row per corner and view, misses marked, the unmet list included."""
from slope_pair.blocks import load_block
from slope_pair.spec import Spec

from slope_pair.report import datasheet

SPEC = Spec()


def test_datasheet_marks_each_figure_and_carries_the_unmet_list():
    block = load_block("comparator")
    results = [
        {"row": "cmp.offset_sigma_n", "view": "schematic", "corner": "tt", "value": 1.7e-3},
        {"row": "cmp.offset_sigma_n", "view": "extracted", "corner": "tt", "value": 3.2e-3},
        {"row": "cmp.static_current", "view": "schematic", "corner": "ff_hot", "value": 1.3e-9},
    ]
    text = datasheet(SPEC, block, results, {"LVS": "match"}, "ci", 30)
    assert "| tt | 1.7 mV ok | 3.2 mV MISS |" in text
    assert "| ff_hot | 1.3 nA ok | - |" in text
    assert "brief: comparator offset sigma below 3 mV per half" in text
    assert "- LVS: match" in text
    assert "[BINDING] cmp.offset_sigma_n" in text and "extracted/tt: 3.2 mV" in text
    assert "cmp.decision_time" not in text.split("## Sign-off")[0]  # unmeasured rows get no figure table
