# Memory bench: raw file names in an ngspice loop

## What was seen

The first run of the memory bench at tt wrote a single raw file named `memory_`, and ngspice logged `Error: step_mv.raw: no such variable` after each of the four transients. Both rows of the bench then failed as not measured.

## Cause

The deck wrote each run with `write memory_$step_mv.raw`. ngspice allows a dot in a variable name, so it looked up the variable `step_mv.raw`, found none, and wrote to the name before it.

## Fix

The name is now written `memory_{$step_mv}.raw`, as the loop bench names its files. The post script opens each of the six raw files by name and fails on a missing one, so a run that writes them under another name cannot pass.
