import os

os.environ.setdefault("PDK", "ihp-sg13g2")
