"""Control region, lower left under the row decoder: the control's timing, the column
decoder and the input latches."""

from primitives import *


# CONTROL


# COLUMN DECODER


# INPUT LATCH
