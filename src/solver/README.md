# Transient solver

The solver stage runs the filled deck templates on otpole's device tables instead of ngspice's models. It reads the same deck that ngspice runs, so that the validation stage compares two simulators on one input. You use it for the DC state of each input vector in the function check and for every transient that the characteriser measures.

## Design

The deck reader flattens a deck into resistors, capacitors, voltage sources and kit transistors. `buildCircuit` numbers the nodes and attaches a device table to every transistor, and a junction table where the netlist gives diffusion areas or perimeters. The engine writes the modified nodal equations in charge form, one KCL row for every node and one row for every voltage source, and solves them by Newton iteration with the voltage step of each node limited to 0.5 V per iteration. Every node carries the deck's gmin to ground.

A transient starts from the DC operating point at time zero. It integrates the node charges with the trapezoidal rule and takes a backward Euler step after every breakpoint, which is every PWL corner, the start time and the stop time. The step follows SPICE's estimate of the local truncation error from divided differences of the node charges, with the deck's reltol, abstol, chgtol and trtol. A failed Newton solve halves the step, and ten failed solves in a row end the run.

The linear system keeps one sparse pattern per netlist. The pattern is analysed once for a fixed pivot order, in which each voltage source's branch row is exchanged with the KCL row of one of its nodes and a minimum-degree order follows. Each iteration then factorises without a pivot search. Eigen's SparseLU, analysed on the same pattern, takes over any factorisation whose pivot falls below 1e-14 of its row, and the statistics count how often it did. The fixed order is there for speed, because the extracted netlists couple most nodes through capacitors and SparseLU's symbolic work on every factorisation then costs more than the rest of a step.

## Use

```cpp
#include "solver/Transient.hh"

otpole::Deck deck = otpole::parseDeck(deckPath);
otpole::Circuit circuit = otpole::buildCircuit(deck, tables);   // tables is a DeviceLibrary
otpole::TransientResult result = otpole::runTransient(circuit);
auto delay = result.voltage("X").crossing(0.9, otpole::Edge::Rise, 0.0);
double charge = result.current("vvpwr").integral(start, stop);
```

| Function | Gives |
|---|---|
| `parseDeck(path)`, `parseDeckText(text, name, directory)` | the flattened `Deck` |
| `Deck::geometries()` | the distinct transistor geometries, for the tables stage |
| `buildCircuit(deck, library)` | the `Circuit`, or Failure naming a geometry that has no table |
| `Circuit::setDcSource(name, volts)` | the same circuit with one source made DC, for one input vector |
| `solveOperatingPoint(circuit, options)` | node voltages and source currents at time zero |
| `runTransient(circuit)`, `runTransient(circuit, options)` | waveforms and statistics |
| `transientOptions(circuit)` | the options that the deck sets, for you to change before a run |

The circuit refers to the library's models, so the library must outlive it.

## Results

| Result | Meaning |
|---|---|
| `TransientResult::voltage(node)` | cubic Hermite waveform of a node, names compared without case |
| `TransientResult::current(source)` | the source current as ngspice's `i(vname)`, into the positive terminal, so that a supply that delivers current reads negative |
| `TransientResult::times()` | the accepted step times from the start time on |
| `TransientResult::initialState` | the operating point the run started from |
| `TransientStatistics` | accepted and rejected steps, failed solves, Newton iterations, factorisations and those by SparseLU, the longest runs of rejections and halvings |
| `OperatingPoint::voltage`, `::current` | the DC figures, with the method that converged and its step counts |

Slopes between samples come from the quadratic through three neighbouring samples of one run between breakpoints. At each breakpoint the waveform holds a second sample a millionth of the next step later, so that the slope may change there, as it does at a PWL corner.

## Options

Every limit is a count.

| Option | Default | Meaning |
|---|---|---|
| `stop`, `step`, `start` | from `.tran` | simulated span and print step, with samples before `start` dropped |
| `maxStep` | TMAX, else the smaller of `step` and a fiftieth of the span | largest step, as ngspice sets it |
| `tolerances` | from `.options`, else ngspice's defaults | reltol, abstol, vntol, chgtol, trtol and gmin |
| `maxNewtonIterations` | 20 | iterations of one step |
| `maxHalvings` | 10 | failed solves in a row that end the run |
| `maxRejections` | 50 | truncation-error rejections in a row that end the run |
| `maxSteps` | 1000000 | accepted steps of one run |
| `reuseFactors` | false | keep LU factors across iterations and steps while the residual falls fast |
| `operatingPoint.maxIterations` | 100 | Newton iterations of one DC solve |
| `operatingPoint.maxGminSteps` | 40 | solves of gmin stepping, from 1e-2 S down by decades |
| `operatingPoint.maxSourceSteps` | 100 | solves of source stepping |

The print step bounds the step as it does in ngspice, and that bound, not the truncation-error test, is what keeps an RC tail as accurate as the ngspice reference runs. On a cell edge the truncation-error test already holds the steps short, so a larger `maxStep` moves the delay little and saves most of the steps. `reuseFactors` saves most factorisations on quiet stretches. Its convergence tests are the same, but the delivered charge then agrees with the stored charge only to the Newton tolerance instead of exactly.

## Deck subset

| Card | Handling |
|---|---|
| first line | the title |
| `*` lines, `$ ` and `;` comments, `+` lines | comments and continuations |
| `.lib PATH SECTION` | recorded, not read |
| `.include PATH`, `.inc PATH` | read, relative to the including file |
| `.temp`, `.meas`, `.measure` | recorded |
| `.options`, `.option` | reltol, abstol, vntol, chgtol, trtol and gmin are read, and `method=trap`, `scale=1u` and a few report switches are accepted |
| `.tran TSTEP TSTOP [TSTART [TMAX]]` | read |
| `.ic V(node)=value` | the node is held during the operating point |
| `.control` to `.endc` | skipped |
| `.subckt`, `.ends` | flattened where instantiated, internal names as `xcell.a_68_297#` |
| `.end` | ends the deck |
| `R`, `C` | two nodes and a value |
| `V` | a value, `DC value` or `pwl(t1 v1 t2 v2 ...)` |
| `X` of a defined subcircuit | instantiated |
| `X ... sky130_fd_pr__*` not defined in the deck | a transistor with nodes d g s b and w, l, ad, as, pd, ps, nf, m, mult |

Node `0` and `gnd` are ground. Names are compared without case, and a node keeps the spelling it was first met with. Numbers take the suffixes f, p, n, u, m, k, meg, g, t and mil, and letters after the suffix are a unit. Anything else, such as another element, card, option or parameter, an undefined subcircuit, a missing include or a nesting deeper than 16 levels, fails with the file and line. A file that ends before the `.ends` of its `.subckt` fails with its own name and the line of that `.subckt`, even when a generated deck includes it.

## Failures

Every failure is an `otpole::Failure` whose message names the deck, the time or the element concerned. A run never returns a partial result.

| Failure | Message names |
|---|---|
| deck outside the subset | file, line and the card |
| transistor without a table | the geometry key and the instance |
| operating point | what Newton, gmin stepping and source stepping each ran into |
| ten failed solves in a row | the time, the last step and the model's or matrix's complaint |
| a count limit reached | the limit and the time |
