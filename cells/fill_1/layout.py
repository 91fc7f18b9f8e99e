"""fill_1: rails and wells only."""
import sys

from eddy_rows.draw import Cell


def build():
    cell = Cell("fill_1", 1)
    cell.frame()
    return cell


if __name__ == "__main__":
    build().write(sys.argv[1])
