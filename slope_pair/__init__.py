"""slope-pair: models, benches and sign-off glue for the asynchronous extrema converter on SKY130."""
from pathlib import Path

REPO = Path(__file__).resolve().parent.parent
BUILD = REPO / "build"
BLOCKS = REPO / "blocks"
SPEC_FILE = REPO / "spec" / "spec.yaml"
