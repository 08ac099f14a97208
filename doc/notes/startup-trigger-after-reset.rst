Start-up bench triggered while the sequencer was busy
=====================================================

The first start-up bench raised TRIG 2 us after releasing the sequencer's reset.
Reset lands in the break cycle of the shorting state, which then lasts its full
width of four cycles, and TRIG while busy is ignored, so no pulse ran after
either power-up and the measurement found no cathodic phase. The same run showed
the cathodic phase at 40 cycles where the bench asked for 20, because the
co-simulation image had been built before its widths were changed and make did
not know that it depended on the Makefile. The bench now triggers four cycles
after reset, and the images depend on the Makefile, which holds their widths.
