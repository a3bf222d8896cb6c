"""Skew bench figures of the low slice's middle and binary cells."""

from kedrin.post import skew

CELLS = range(7, 25)

if __name__ == "__main__":
    skew.main(CELLS)
