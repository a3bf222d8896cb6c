# Clock driver layout picture

import sys

from kd_msb_slice_png import save_picture


def main():
    save_picture(sys.argv[1], sys.argv[2], 1400, 240, "kd_clkdrv")


if __name__ == "__main__":
    main()
