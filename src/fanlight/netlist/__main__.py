import sys

from fanlight.netlist.writer import main

sys.exit(main())
