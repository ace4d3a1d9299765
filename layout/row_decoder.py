"""Row decoder: one decoder row per array row at the tile's 4.33 um pitch, with the
predecoders below row 0."""

from primitives import *
