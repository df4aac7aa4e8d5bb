# Monitor start state names fingers that the merged netlist lacks

## What happened
The clean-clone CI of commit fb11f5e stopped the monitor bench at every corner: "the start state names 50 nodes that the netlist lacks, such as xdivider.x106.t". No monitor figure was measured in that run.

## Cause
The monitor's start states (benches/decks/monitor_start_CORNER.sp) hold the self-heating node of every npn13G2 finger of the drawn divider, written from a run with every finger as its own instance. From that commit on, runs without mismatch simulate identical parallel fingers as one instance with m, so the merged fingers' own thermal nodes no longer exist, and the bench refuses an .ic on a missing node.

## Fix
The three start states were written again with MONITOR_START_STATE=1 on the merged netlist (`signoff sim` of the monitor bench at every corner, 2026-12-22). They lost the 50 merged nodes and kept every other value as it was, and the bench gave the same figures (1.110, 2.712 and 1.330 degrees at tt, slow and fast). The bench still fails on any node that the netlist lacks, so a start state left behind by a netlist change cannot pass unseen.
