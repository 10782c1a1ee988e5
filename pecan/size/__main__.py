import sys

from pecan.size.study import main

sys.exit(main())
