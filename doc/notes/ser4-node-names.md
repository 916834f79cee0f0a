# ser4 stack node names

## 1 Failure

The first ser4 netlist gave no pulse at QB. The PMOS stack node of the slot 0 gate on the complement side was named pb0, and SPICE names are not case sensitive, so it was the same net as the port PB0. The slot 0 pulse complement was then tied to the middle of a stack.

## 2 Fix

Stack nodes are named sn_ and sp_ followed by the gate name (sp_b0, for example), which no port can match. Any new internal net in a leaf cell must be checked against the port list without regard to case.
