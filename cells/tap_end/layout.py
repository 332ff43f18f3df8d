# tap_end layout
from nibblemux.fill import build

build("tap_end", 4)
