# dcl_fill_4 layout
from nibblemux.fill import build

build("dcl_fill_4", 4)
