"""vuoct8: eight-phase LC LO on IHP SG13G2 -- sizing, simulation and sign-off tooling."""
from pathlib import Path

REPO = Path(__file__).resolve().parent.parent
