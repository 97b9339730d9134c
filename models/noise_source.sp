* White noise current source

* density is the one-sided density in A2/Hz, 2 q I for shot noise. trnoise draws a sample of rms
* sqrt(density / (2 nt)) every nt and interpolates linearly between samples, so the density falls
* as sinc^4(f nt), 6 % at 0.1 / nt. The source gives no noise in a .noise analysis.
.subckt noise_source P N density=0 nt=50p
INOISE P N dc 0 trnoise({sqrt(density / (2 * nt))} {nt} 0 0)
.ends noise_source
