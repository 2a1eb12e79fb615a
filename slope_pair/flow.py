"""The main job of a block, step by step, each step one shared mechanism."""
from .kit import require_kit
from .spec import Spec, format_unmet, load_results, unmet_list


def signoff(block_name: str, corner_set: str) -> int:
    require_kit()
    raise NotImplementedError


def print_unmet() -> int:
    spec = Spec()
    print(format_unmet(unmet_list(spec, load_results())))
    return 0
