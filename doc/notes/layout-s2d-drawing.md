# Converter layout: first drawing errors

## What failed
The first run of layout/s2d.tcl gave 22 errors in Magic's DRC, then 14: metal1 spacing (met1.2) between each NMOS drain strap and its gate contact, N-well spacing (nwell.2a) below the PMOS row, and metal2 enclosure of via1 (met2.5) at the ends of the tracks.

## Cause
With a gate contact on one side only, the kit's generator draws the channel off the cell's origin (0.155 µm down in the NMOS, 0.18 µm up in the PMOS), and the script had placed each device by its origin. The generator also draws an N-well of its own around each PMOS, which reached below the row's well. Via1 needs 0.03 µm more metal2 in one direction than the 0.26 µm via.

## Fix
Each device is placed by the centre of its channel, read back from the generated cell. The row's well starts at 3.9 µm, below the generator's wells, and each via1 has a metal2 pad of 0.36 µm by 0.3 µm. Magic's DRC then gave no error, and `signoff run signoff/s2d.toml` passed DRC in the kit's KLayout deck and Magic's full rules.
