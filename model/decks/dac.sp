* dac: the bit weights on the top plates, comparator and idle pump on them
* The runner writes words.inc: RST_TOP and the word B9..B0 in steps (see
* blocks.py). Each bit's weight comes from its carry step, taken at the
* comparator's threshold: reset at word 2^k - 1, then word 2^k, which moves
* the plates by W_k less the bits below it, about one LSB. A last reset at
* word 512 gives what the reset switches leave as they open.
.include model/decks/blocks.inc
.include words.inc

VU u 0 0
VD d 0 0
* PRE_ON high throughout: the plates carry the biased preamplifier, whose
* input capacitance they have at every decision
VPRE pre_on 0 {vdd}

.control
set num_threads=1
option method=gear
set wr_singlescale
set wr_vecnames
save v(topp) v(topn)
tran 20p 545n 0 100p
let vd = v(topp) - v(topn)
wrdata dac.txt vd
.endc
.end
