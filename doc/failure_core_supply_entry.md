# Single VDDA entry on the drawn core

## Failure
The core had no drawn VDDA entry. Its only VDDA pin was a label on the TopMetal2 plane at the array's centre, and the layout script solved the plane as fed along its whole top edge, counting cuts from Via2 up. With the entry drawn as a 24 um TopMetal2 tab in the middle of the core's top edge, joined straight to the plane's top row, and the plane solved from that tab (TopMetal1 and TopMetal2 on a 1 um grid, with Via1, the Metal1 strips and the contacts counted), the current for the outer columns crossed up to 190 um of plane. The lines came out 0.084 % (channels 3 and 4) to 0.146 % (channels 0 and 7) low against XMR at gm/ID = 10, 0.062 % apart, and the worst output sat 150 uV below XMR's source (0.150 % of its line).

## Fix
A TopMetal2 tree above the channel tracks takes the tab's current, halves it three times and drops it onto the plane's top row over the middle of each output column, so every column is fed through the same resistance and the plane carries almost no current from column to column. `make layout` now puts the lines 0.0653 to 0.0660 % low, within 0.0007 % of each other, and the worst output 87 uV below XMR's source (0.087 %). Against the replica the lines move by 0.005 % at most, because XMQO's source strips carry the outputs' 40 uA. The tree added 6.8 um to the core's height, which is now 454.0 x 330.1 um. A 0.5 um grid gives every output's drop within 0.5 uV of the 1 um grid's.
