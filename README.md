# Obeline-Bank

Obeline-Bank is a 16-word by 16-bit synchronous 6T SRAM macro on SKY130 for the header and
descriptor buffers of a network switch. It is written as transistor-level SPICE on the kit's
nfet_01v8 and pfet_01v8 devices. Every access reads or writes a whole word in one clock cycle. Sense
enable and the end of the wordline pulse are timed by a replica bitline, and the lv pin stretches
that timing so that low-voltage reads (1.45 to 1.65 V, 50 MHz) keep their bitline differential.

## Block diagram

```
          a0..a3 -> [ predecoder x2 ]   ce we d0..d15
                          |8              |
clk --> [ control: clock buffer, dummy register ] -> [ 26 input registers (dff) ]
                          |                |
   [ control ]<-- ce_r, we_r, clkb ---------+
   |  go, replica wordline drivers (rwla always, rwlb in fast mode), rbl detector,
   |  lv stretch, sae, precharge, write and restore enables
   +-- wlen --> [ row_decoder ] -- wl0..wl15 ----------------------+
   |                                                               v
   |                                  +-----------------------------------------+
   +-- rwla, rwlb ------------------->| replica | 16 x 16 bitcells               |
   <-- rbl ---------------------------| column  | edge ring, tap row             |
   |                                  +-----------------------------------------+
   +-- preb, wen, sae --> [ column x16: precharge, write_driver, sense_amp, dout_latch ] --> q0..q15
   <-- done ------------- [ completion ] <-- done0..done15
```

## Ports

| Port | Direction | Function |
|---|---|---|
| clk | input | the rising edge starts an access |
| ce | input | access enable, sampled at the rising edge; with ce low nothing moves and q holds |
| we | input | 1 writes, 0 reads; sampled |
| lv | input | 0 selects fast mode, 1 low-voltage mode; changed only while ce is low for a whole cycle |
| a0 to a3 | input | word address; sampled |
| d0 to d15 | input | write data; sampled |
| q0 to q15 | output | read data, held until the next read; each drives 10 fF |
| vdd, vss | supply | 1.62 to 1.98 V in fast mode, 1.45 to 1.65 V in low-voltage mode |

## Results

RESULTS

## Use

The sign-off tool `signoff` must be installed; the project's sign-off is its verdict, and only
`SIGNOFF PASS` on the last line is signed off (`SIGNOFF OPEN` means that every failing item is on
the list in signoff/pending). ngspice, Python 3 with numpy, scipy and pytest, and the SKY130 kit under
$PDK_ROOT are needed too.

Run the checkerboard pattern at the typical corner and print its figures:

    make pattern

Run the tests (pytest, then `signoff run` on every configuration in signoff/), as CI does:

    make test

`make generate` types out the array netlist and the bench stimulus again after a change to their
generators (tools/make_array.py, obeline/sequence.py); both are committed, and the sign-off checks
that they equal freshly built copies.

## Layout of the repository

| Path | Contents |
|---|---|
| ip/ | one block a file, hand-written SPICE; ip/array.sp is generated |
| benches/ | ngspice decks, one for each bench of the sign-off configuration; benches/stimulus/ is generated |
| obeline/ | measurements run after the decks (butterflies, write margin, pattern checker) and the stimulus writer |
| tools/ | the array generator and the results table writer |
| tests/ | pytest tests of the measurements; tests/cases holds their inputs |
| signoff/ | sign-off configuration, the locked limits and the list of open items |
| doc/ | design review and notes on design failures |
