import sys

from layout.cells.ota_fc import main

if __name__ == "__main__":
    sys.exit(main(sys.argv, "ota_fc2"))
