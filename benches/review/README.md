# Review benches

`select_disturb.sp` simulates one shift-by-1 stage of four vimux_mux2i_1 cells (data 0 1 0 1, common select) twice, once with each data net driven by an sg13g2_inv_1 and once with ideal sources on the data pins as characterisation holds them, at tt, 1.20 V and 25 C. It prints how far each driven data net leaves its rail during both select edges and the select-to-Y delay of mux 0 for both Y edges in both setups. The cell has no layout yet, so the run uses the schematic, with the devices of the cell's CDL copied into the deck as X cards because ngspice takes M cards only for built-in models.

```
run=$(mktemp -d) && cp benches/review/select_disturb.sp "$run" && { cat "$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/.spiceinit"; echo 'set num_threads=1'; } > "$run/.spiceinit" && (cd "$run" && PDK=ihp-sg13g2 ngspice -b select_disturb.sp) | grep -E '^[a-z0-9_]+ = [-0-9]'
```
