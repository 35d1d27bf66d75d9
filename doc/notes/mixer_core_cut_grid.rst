Mixer core contacts 5 nm short
==============================

KLayout (licon.3) and Magic (licon.1) both found tap contacts 0.165 um tall in the
substrate ring. The cuts were spread evenly along each tap strip, so a centre could land
on 2.5 nm, and rounding each edge to the 5 nm grid took 5 nm off one side.

Cuts and vias are now placed by snapping the centre to the grid first and then adding
the half size, which is itself on the grid, so every cut keeps its drawn size.
