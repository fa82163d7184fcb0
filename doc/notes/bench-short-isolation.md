# Input-short isolation on the test bus

In input-short mode the shunt switches tie the input side of each Cin to vcm, the series input switches are open, and the outputs are read on the test bus. The offset bench runs a normal row and then an input-short row, and `bus_offset_agreement` compares the bus with the normal-mode output offset.

## What was seen

The offset bench held the pixel at vcm through both rows. With the short switches dead and the input switches on, the input-short row still sampled vcm through the pixel source, so the bus read the same offset and the agreement row passed (0.50 mV against 1). A DC pixel level alone cannot find this fault, because whatever the pixel holds during reset is stored on Cin and cancels.

## Bench now

The pixel steps by -125 mV differential (inp - inn) 200 ns into the input-short amplify phase, at 700 ns. With working shunt switches the step never reaches Cin and the bus stays where it was. The post script prints `bus_step_mv`, the move of the bus over the last 20 ns of the row, and the project row `short_isolation` bounds it at 1 mV in every one of the 30 mismatch samples at tt. Each mode still lasts 300 ns after its reset.

On the first cut the loop settled the pedestal edge of the input-short row with a time constant of about 39 ns at tt, so at the pixel step the bus was still about 2 mV from its final value, and a plain difference of the bus before and after the step read 1.77 to 2.54 mV on a design whose shunt switches work. The post script then fitted the settling before the step and read the bus against it. On the redesigned OTA the bus has settled by the step, and the post script reads the plain difference again (note on the bus settling in the offset bench). Because the working figure is a few tens of microvolts, the offset bench lists `bus_step_mv` in `as_printed`.

## Results

| Design | Command | short_isolation | bus_offset_agreement |
|---|---|---|---|
| first cut, fitted settling, 30 samples | `signoff sim -j 1 signoff/giecol.toml offset --corner tt` | 0.0000012 to 0.0026 mV | 0.0065 to 0.28 mV |
| redesigned OTA on the extracted core, plain difference, 30 samples | `signoff sim -j 8 signoff/giecol.toml offset --corner tt` | 0.0003 to 0.052 mV | 0.0035 to 0.71 mV |
| scratch copy, short switches' gates on their off rails and input switches' gates on their on rails, 2 samples | `signoff sim -j 1 signoff/giecol.toml offset --corner tt --samples 2` | 379 to 383 mV, missed | 379 to 382 mV, missed |

The broken copy was made once outside the project, from the committed tree, with only giecol_fbnet changed. Its first line says that it is a deliberate test fault. The new row fails on it by more than two orders of magnitude.

The input-short row's slow settling is a finding in its own right: the bus load cuts the loop's bandwidth by about five times, and the agreement row reads the bus 300 ns after release, when about 0.1 mV of the pedestal edge is left.
