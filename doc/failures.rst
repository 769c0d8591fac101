Design failures
===============

Each failure met while building Wescal is kept here with its cause and its fix, so that
the same trap is not met twice.

Controller
----------

- **strong is a keyword.** Verilator rejected the port name, because ``strong`` is a
  keyword of IEEE 1800-2009 and later. Both controller files now select the 1800-2005
  keyword set, so the port keeps its name. Any later SystemVerilog that instantiates the
  controller must do the same or escape the name.
- **vlnggen reports success on a failed build.** It exits with 0 and, for a SystemVerilog
  source, writes a library with no base name. The make rule removes the old library
  first, then checks that the new file exists and prints the build log if it does not.
- **No clock gates were inserted.** Yosys ``clockgate`` found nothing, because every
  register acts on the falling edge and ``dlclkp`` gates rising edges. The synthesis
  script moves the registers onto one inverted clock first, and ``opt_clean`` must run
  before ``clockgate`` sees them.
- **ABC chose isolation cells.** Logic was mapped onto the kit's ``lpflow`` cells. They are
  now excluded in both ``dfflibmap`` and ``abc``.
- **The load writer failed on a tie cell.** Yosys records pin directions only for
  connected pins, so the unused output of ``conb_1`` had none. Directions now come from
  the library modules in the netlist.
- **The gate-level run was far too slow.** Without a maximum step ngspice held the step at
  the print step (0.1 ns), which projected 80 minutes. The benches now give a maximum step
  and save only the nodes that a measure needs.
- **d_cosim loses a library path with an array parameter.** When a d_cosim ``.model`` line
  holds ``sim_args`` or ``lib_args``, ngspice lowers the case of the whole line, quoted
  path included, and the library does not load under a folder with capitals. The model
  line holds no array parameter.
