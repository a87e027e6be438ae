# Model block runs

Each `blocks_CORNER.json` holds the block-run figures that the `model` bench
saves in its run folder (`blocks.json`) at that corner: header and footer
currents against drain voltage at every code, the switches' square-law k and
Vt, the node charge of the drawn core and the first buffer inverter's trip.
They were written by `signoff sim signoff/seldro.toml model --corner CORNER`
on the extracted core, with the mirror and DAC from their schematics, and are
copied here without change. The logic testbench builds its ring tables from
them through `python3 -m seldro.model table`, and the model tests read the tt
file. Run the bench again and copy the files after any change to the ring,
the mirror or the DAC.
