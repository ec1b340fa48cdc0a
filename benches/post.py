# ==============================================================================
# post.py : figures of one run of a whole-OTA testbench
# ==============================================================================
#
# post.py BENCH reads what benches/BENCH.sp wrote in $SIGNOFF_DIR and prints
# its figures as "name = number"; see src/aegle_size/benchpost.py.

import sys

from aegle_size.benchpost import main

if __name__ == "__main__":
    sys.exit(main())
