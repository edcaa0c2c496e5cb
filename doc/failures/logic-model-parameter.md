# Model parameter file could not be passed down in Icarus

The first logic testbench took the model's parameter file as a parameter of
its own and handed it to the model as `parlad_model #(.PARAMS(PARAMS))`.
Icarus 13 stopped at elaboration with "Unable to bind variable `PARAMS'".
A small case showed the cause: Icarus binds a literal to a parameter of type
string, but not another parameter, whether that one is typed or not.

The testbench now gives the model a literal from the macro MODEL_PARAMS
(default "model.params"), and parlad/logic.py defines it on the iverilog
command line with the absolute path of the file that `python3 -m
parlad.model params --ideal` writes. The bench then compiled and ran against
model/parlad_model.sv with failures = 0.
