vlnggen names the library after a .v file
=========================================

The first build of the co-simulation library handed both SystemVerilog sources to ``ngspice vlnggen``. The script takes the base name of its output from the first argument that ends in ``.v``, and with only ``.sv`` files it left the library as ``build/cosim/.so`` and the object directory as ``_obj_dir``, so the path that the decks load did not exist.

The ``cosim`` target now links the wrapper into ``build/cosim`` as ``cal_ctrl_cosim.v`` and passes ``-sv`` to Verilator, so the library is ``build/cosim/cal_ctrl_cosim.so`` and both files are still read as SystemVerilog. The target fails if that file is missing after the build.
