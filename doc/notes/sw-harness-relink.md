# Bring-up harness not relinked

The bring-up harness links the C code as a library that the Makefile builds before Verilator runs. With the SystemVerilog sources unchanged, Verilator skipped its own build and left the old binary in place, so a changed case list did not reach `build/bringup/bringup_sim` and the run showed the cases of the previous build. Removing only the binary did not help, since Verilator then skipped the link and the copy failed.

The harness rule now empties `build/bringup/obj` before Verilator runs. The full build takes about 8 s of wall time and runs only when a source or the library has changed.
