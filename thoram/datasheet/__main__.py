import sys

from thoram.datasheet import main

sys.exit(main())
