# dcl_fill_2 layout
from nibblemux.fill import build

build("dcl_fill_2", 2)
