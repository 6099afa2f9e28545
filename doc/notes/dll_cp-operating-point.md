# dll_cp: operating point and time step with kit buffers

With UP or DN held static, the operating point at ff_cold failed with "trouble with node nbias" or returned
nan, and the first transient crawled at femtosecond steps (4 minutes for 1 ns). Both came from the 1e-05 ohm
resistors in the extracted kit buffer that drives the steering inputs. The bench's kit copy raises them to
10 mohm (`benches/dev/dll_cp_run.sh` does this), which brings 0.6 ns down to 4 s and lets every corner
converge with the usual `.options rshunt=1e12`.
