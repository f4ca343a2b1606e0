Settling read across the switch edge
====================================

The first settling measurement took the final value at the 50% crossing of the early phase that ends the
integration. The virtual-ground switch starts to open before that crossing, and its charge step fell into
the final value, so every integrator read as unsettled at 11.9 ns. The window now ends where the early phase
falls through 90% of the supply.
