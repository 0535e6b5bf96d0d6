* dac: the bit weights on the top plates, comparator and idle pump on them
* The runner writes words.inc: RST_TOP and the word B9..B0 in steps (see
* blocks.py). Each bit's weight comes from its carry step, taken at the
* comparator's threshold: reset at word 2^k - 1, then word 2^k, which moves
* the plates by W_k less the bits below it, about one LSB. A last reset at
* word 512 and a walk over large words maps the plates' own nonlinearity
* (the comparator's input capacitance moves with the plate voltage) for the
* far-off plate voltages that the charge deck reads.
.include model/decks/blocks.inc
.include words.inc

VU u 0 0
VD d 0 0

.control
set num_threads=1
option method=gear
set wr_singlescale
set wr_vecnames
save v(topp) v(topn)
tran 20p 645n 0 100p
let vd = v(topp) - v(topn)
wrdata dac.txt vd
.endc
.end
