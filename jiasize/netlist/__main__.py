import sys

from jiasize.netlist import main

sys.exit(main())
