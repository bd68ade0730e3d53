# Ring core layout: dummies that LVS kept

The first replica tail array filled its spare drain stripes and the outer stripe of every row
with drains on VSS, gates on the shared vtail bar. LVS then found one nfet_01v8 more in the
layout than in the schematic, with both ends on VSS.

## Cause

signoff's LVS drops a dummy only when all its terminals are shorted. A finger with drain and
source on VSS but its gate on vtail is a device of its own.

## Fix

- The two outer fingers at each end of a row take their gates on VSS: the vtail bar stops short
  of them and is raised on metal2 over them to the joint at the array's edge.
- The spare stripes are gone. The array deals exactly the 562.5 drain stripes of the seven groups
  (the last row is shorter), and the fifteenth unit of replica_0 is drawn apart as XM54B.
