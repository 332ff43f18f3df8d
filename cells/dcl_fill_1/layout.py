# dcl_fill_1 layout
from nibblemux.fill import build

build("dcl_fill_1", 1)
