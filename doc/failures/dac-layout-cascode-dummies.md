# Trim DAC layout: a cascode dummy moved by the channel

**Seen:** in the first drawing with the output cascodes, XCP and XCN stood in the steering row as
separate devices between two dummies of their size. The channel moved the right dummy 0.6 um to the
right, so that it stood 1.8 um from XCN while the left one stood 1.2 um from XCP, and the pair's
surroundings were no longer symmetric about the steering channel's middle.

**Cause:** the channel moves a bottom-row device right, 0.2 um at a time, until its stubs are 0.6 um
clear of the top row's stubs of other nets and of the same net at another x. The right dummy's VSS
stubs came within 0.6 um of the VSS stubs of XIN1 above it.

**Fix:** the two dummies and the two cascodes are drawn as one block, their guard rings over each
other at the ring pitch as in the array, the dummies' source, gate and drain tied to their rings
inside the block, and one VSS stub on the ring strip between XCP and XCN. The channel places the
block as one device, so nothing in it can move, and the steering channel is placed with the block's
middle over XPCS.
