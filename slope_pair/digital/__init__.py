"""The digital side: the SAR logic's constraints, its standard-cell flow (ORFS), static timing and macro sign-off."""
