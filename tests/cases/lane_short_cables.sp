* Short cables for the lane deck
* Both are built of coax_side from channel/coax.sp, which the deck including this file must also include.

* 0.5 m assembly
.subckt coax_half inp inn outp outn params: trim=0
xp inp outp coax_side len=0.5 trim={trim}
xn inn outn coax_side len=0.5 trim={trim}
.ends

* 0.25 m assembly
.subckt coax_quarter inp inn outp outn params: trim=0
xp inp outp coax_side len=0.25 trim={trim}
xn inn outn coax_side len=0.25 trim={trim}
.ends
