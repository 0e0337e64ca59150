# gastack

gastack is a hard-macro SPDT transmit/receive antenna switch for a 2.4 GHz
wearable radio on SKY130. It connects ANT to TX or to RX through stacks of
deep n-well nfet_01v8 devices with floating p-wells, holds the off stacks at
a negative gate and body bias from its own charge pump, and sleeps at under
1 uA behind a power-down pin with a defined wake-up. Every block is
hand-written SPICE on the kit's devices, and the controller is SystemVerilog
mapped to sky130_fd_sc_hd and simulated as the kit's cell netlists.

## 1 Block diagram

```
  PD, TXEN ------------------+                         +----> READY
                             v                         |
  +------------+  CLK  +--------------------------------+
  | osc        |------>| ctrl (sky130_fd_sc_hd)         |
  | ring and   |<- EN  +--------------------------------+
  | non-overlap|<- PEN   | SLEEP  ^ RDY REG | AON AOFF  | BON BOFF
  +------------+         v        |         v           v
     | PH1 PH2      +---------+ +-----+ +-------+    +-------+
     +------------->| pump    | | det | | drv A |    | drv B |
                    | + C_RES | +-----+ +-------+    +-------+
                    +---------+    ^     | GA BA      | GB BB
                         |  NEG    |     v            v
                         +---------+--> NEG to drv A and drv B
                                       +---------------------+
                          TX ----------|        core         |---------- ANT
                          RX ----------| series, shunt stacks|
                                       +---------------------+
```

The cells are listed in the following table.

| Cell | File | Role |
|---|---|---|
| gastack_osc | cells/gastack_osc.spice | current-starved ring oscillator and non-overlapping two-phase buffer |
| gastack_pump | cells/gastack_pump.spice | cross-coupled negative charge pump, 40 pF reservoir, sleep clamp |
| gastack_det | cells/gastack_det.spice | inverter-threshold detector on NEG (RDY and REG) |
| gastack_shift | cells/gastack_shift.spice | level shifter into the VSS/NEG domain |
| gastack_drv | cells/gastack_drv.spice | three-state gate and body driver (arms A and B) |
| gastack_core | cells/gastack_core.spice | series and shunt stacks of both throws |
| gastack_ctrl | logic/gastack_ctrl.sv | mode sequencer, mapped by `make logic` |
| gastack | cells/gastack.spice | top level |

## 2 Results

RESULTS

## 3 Use

Two commands do all the set-up and work on a fresh machine with the tools
below:

| Command | Does |
|---|---|
| `make` | maps the controller and simulates the whole macro at typical (bench system), printing its figures |
| `make check` | the test command of CI: builds everything, runs the unit tests, runs `signoff run signoff/gastack.toml` whole, and prints `signoff/pending` |

The project needs ngspice 45, Yosys, Python 3 with NumPy, the SKY130 kit in
`$PDK_ROOT` (sky130A), and `signoff`, the sign-off command that judges every
row of `signoff/gastack.toml` against the locked limits in
`signoff/gastack.limits.toml`. Only a run whose last line is SIGNOFF PASS is
signed off. SIGNOFF OPEN means that everything that failed is listed in
`signoff/pending`, which holds every figure not yet met and every part not
yet built.

`.ci/run` installs what it uses and runs `make check`.

## 4 Operating rules

PD must be driven, and held high while the supply ramps. TX may be driven
only while READY is high. READY falls at once when TXEN changes and rises
again once the new path has settled.
