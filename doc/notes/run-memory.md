# Whole-macro runs hold about 1.5 GB whatever they save

## What we saw
With every macro bench saving only the vectors that its measures read (.save), a read run at tt still held 1.52 GB for the whole transient (`ps` during `signoff sim signoff/botkeep.toml read --corner tt`), the same as before. The peak comes while the netlist is read, before the first time point.

## Cause
Each transistor of the kit is a subcircuit that carries its 40 binned model cards, so ngspice copies about 4,000 lines of model text for every instance. A test deck of 500 and 1,000 identical nfet_01v8_lvt instances at tt held 314 and 609 MB as ngspice reads it plainly, and 433 MB for 1,000 with the kit's own setting `ngbehavior=hsa`, which signoff's runs already use. The macro has about 3,000 transistors, so the floor of a whole-macro run is near 1.3 to 1.5 GB. Saved vectors are a few MB.

## What we did
- Every generated macro deck has a .save line made from its own measures, so no run grows with its length.
- The 1 GB goal for a run stays open for the whole-macro benches. Eight such runs at once need about 12 GB, which a 24 GB machine holds.
