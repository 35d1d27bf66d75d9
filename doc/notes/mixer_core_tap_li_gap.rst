Mixer core ring li1 gap at the corners
======================================

The substrate rings are tap strips that abut at the corners. Each strip's li1 was drawn
0.04 um inside its tap on every side, which left 0.08 um of li1 gap where a side strip
meets a cross strip. KLayout flagged li.3 (0.17 um) and Magic flagged li.3 and li.c2 at
every corner.

The li1 of each strip now runs 0.05 um past both ends, so abutting strips overlap and
merge. The ring stays tap and li1 only, so every route still crosses it on metal.
