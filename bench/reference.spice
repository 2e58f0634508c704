* Bench reference current, PTAT, Iref0 at 27 C
* Sized once at tt for f0 = 1 kHz at code 4, then kept fixed.
.param iref0=4.42n
