// OpenSTA power reports of one instance

#pragma once

#include <map>
#include <string>
#include <vector>

namespace otpole {

// The opening of a Verilog module: its port list, then each input and each output declared.
std::string moduleOpening(const std::string &module, const std::vector<std::string> &inputs,
                          const std::vector<std::string> &outputs);

// A Verilog module "top" that holds one instance "cell" of the named cell, each pin on a port of
// the same name. Throws Failure on a pin name that is not a plain word or on no pins.
std::string oneInstanceNetlist(const std::string &cell, const std::vector<std::string> &inputs,
                               const std::vector<std::string> &outputs);

// A Tcl script for sta that reads the library and the netlist, holds each input at its level by
// case analysis and prints report_power with six digits.
std::string leakageScript(const std::string &library, const std::string &netlist,
                          const std::map<std::string, bool> &inputLevels);

// The leakage power in watts of the Total row of report_power's group table. Throws Failure when
// the table's heading, its Total row or a number of that row is missing or garbled.
double reportedLeakage(const std::string &report);

}  // namespace otpole
