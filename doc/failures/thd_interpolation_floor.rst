THD floor from linear interpolation
===================================

The first version of ``thd_db`` accepted data with four points per period of the highest harmonic. A 625 kHz sine with a third harmonic at -60 dB, sampled every 50 ns and measured over three harmonics, then read -57.9 dB, because the linear interpolation onto the uniform grid adds an error of about (2 pi / N)^2 / 8 of the fundamental at N points per period, and that error falls on the harmonics.

The data must now hold at least 32 points per period of the highest harmonic (288 per period of the fundamental for nine harmonics), and coarser data raises ValueError. A pure sine then reads -100 dB at 5 ns steps and -128 dB at 1 ns steps, well below the -60 dB limit of the specification.
