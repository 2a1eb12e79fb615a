"""Benches: xschem bench templates with CACE{name} placeholders, run by CACE and by the project's plain-ngspice driver.

bench.py runs one template (netlist, fill, ngspice); comparator.py holds the comparator pair's benches, their
cross-checks and `measure_comparator`; cace_datasheet.py writes the comparator's CACE datasheet from spec/spec.yaml.
"""
