# TSPC divider and the operating point

Every deck that holds `dll_div8` failed at the transient operating point ("timestep too small"), even with a clean kit copy. With the clock low, the output nodes of the TSPC stages have no conducting path to either rail, so there is no dc solution to find. The divider and receiver benches therefore start the transient with `uic`, and the divider bench sets its own start states with `.ic` on the nine dynamic nodes. Any parent deck that includes the divider will need the same.
