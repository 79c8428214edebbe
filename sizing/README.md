# Sizing tables

The blocks are sized from gm/ID and delay tables of the kit's sky130_fd_pr__nfet_01v8 and sky130_fd_pr__pfet_01v8, swept in ngspice at the three signoff corners (tt at 1.8 V and 27 C, ss at 1.71 V and 125 C, ff at 1.89 V and -40 C). To regenerate them, set `PDK_ROOT` and run `python3 sizing/make_tables.py --out sizing/tables` from the top of the repository (or `make -C sizing tables`). The script builds its own model header for each corner from the PDK's `libs.tech/combined` files, runs one ngspice at a time on one thread, and takes about a minute. When you size a device, pick its gm/ID from the speed and headroom it needs, read the current density, intrinsic gain and fT at that gm/ID and length from the table of each corner, and write the chosen gm/ID and corner in the comment beside the device. Digital stages are sized from the fan-out-of-four inverter and TSPC delays. `tables/INDEX.md` lists the files and their columns.
