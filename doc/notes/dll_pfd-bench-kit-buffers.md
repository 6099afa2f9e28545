# dll_pfd bench run time with kit buffers on every input

With kit buffers on all five inputs, 1.5 ns took 10 minutes and the operating point did not converge, so every run needs `uic`. The extracted buffers on the static controls (en, refen, fu) set the time step. Those three now come through a 1 kohm source resistance and ref and fb keep their kit buffers, which brings a run of 1.1 ns to about 15 s.
