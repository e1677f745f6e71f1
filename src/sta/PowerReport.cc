// OpenSTA power reports of one instance

#include "sta/PowerReport.hh"

#include "common/Failure.hh"
#include "common/Text.hh"

#include <algorithm>
#include <cctype>
#include <cmath>
#include <sstream>

namespace otpole {

std::string moduleOpening(const std::string &module, const std::vector<std::string> &inputs,
                          const std::vector<std::string> &outputs)
{
  std::ostringstream text;
  text << "module " << module << " (";
  std::size_t count = 0;
  for (const auto *list : {&inputs, &outputs})
    for (const auto &name : *list)
      text << (count++ ? ", " : "") << name;
  text << ");\n";
  for (const auto &name : inputs)
    text << "  input " << name << ";\n";
  for (const auto &name : outputs)
    text << "  output " << name << ";\n";
  return text.str();
}

std::string oneInstanceNetlist(const std::string &cell, const std::vector<std::string> &inputs,
                               const std::vector<std::string> &outputs)
{
  // check the names
  if (inputs.empty() && outputs.empty())
    throw Failure("one-instance netlist of " + cell + ": no pins");
  std::vector<std::string> pins = inputs;
  pins.insert(pins.end(), outputs.begin(), outputs.end());
  for (const auto &name : pins)
    if (!isPlainWord(name))
      throw Failure("one-instance netlist of " + cell + ": pin '" + name + "' is not a plain word");
  if (!isPlainWord(cell))
    throw Failure("one-instance netlist: cell '" + cell + "' is not a plain word");

  // write the module around the instance
  std::ostringstream text;
  text << moduleOpening("top", inputs, outputs);
  text << "  " << cell << " cell (";
  for (std::size_t k = 0; k < pins.size(); ++k)
    text << (k ? ", " : "") << "." << pins[k] << "(" << pins[k] << ")";
  text << ");\nendmodule\n";
  return text.str();
}

std::string leakageScript(const std::string &library, const std::string &netlist,
                          const std::map<std::string, bool> &inputLevels)
{
  std::ostringstream text;
  text << "read_liberty " << library << "\n";
  text << "read_verilog " << netlist << "\n";
  text << "link_design top\n";
  for (const auto &[pin, high] : inputLevels)
    text << "set_case_analysis " << (high ? 1 : 0) << " " << pin << "\n";
  text << "report_power -digits 6\n";
  return text.str();
}

double reportedLeakage(const std::string &report)
{
  // find the group table's heading
  std::istringstream reader(report);
  std::string line;
  bool heading = false;
  while (std::getline(reader, line)) {
    std::vector<std::string> columns = words(line);
    if (columns.size() == 5 && columns[0] == "Group" && columns[3] == "Leakage") {
      heading = true;
      break;
    }
  }
  if (!heading)
    throw Failure("report_power: no group table with a Leakage column");

  // read the Total row
  while (std::getline(reader, line)) {
    std::vector<std::string> columns = words(line);
    if (columns.empty() || columns[0] != "Total")
      continue;
    if (columns.size() < 5)
      throw Failure("report_power: the Total row has " + std::to_string(columns.size() - 1) + " figures: " + line);
    std::size_t used = 0;
    double leakage = 0.0;
    try {
      leakage = std::stod(columns[3], &used);
    } catch (const std::exception &) {
      used = 0;
    }
    if (used != columns[3].size() || !std::isfinite(leakage) || leakage < 0.0)
      throw Failure("report_power: the Total row's leakage '" + columns[3] + "' is not a power");
    return leakage;
  }
  throw Failure("report_power: the group table has no Total row");
}

}  // namespace otpole
