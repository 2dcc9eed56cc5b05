"""skacq: benches, measurements and the link model of the 8 Gb/s referenceless NRZ receiver slice."""
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
"""The project's root: spice/, benches/ and signoff/ sit below it."""
