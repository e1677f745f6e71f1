// Extracted netlist model and reader

#pragma once

#include <array>
#include <istream>
#include <string>
#include <vector>

namespace otpole {

// One transistor. Terminals are drain, gate, source and bulk; sizes are in um and um^2.
struct Device
{
  std::string name;
  std::string model;
  std::array<std::string, 4> terminals;
  double width = 0.0;
  double length = 0.0;
  double drainArea = 0.0;
  double sourceArea = 0.0;
  double drainPerimeter = 0.0;
  double sourcePerimeter = 0.0;
  int fingers = 1;
  int multiplier = 1;
};

// A resistor (ohms) or a capacitor (farads) between two nodes.
struct Element
{
  std::string name;
  std::string first;
  std::string second;
  double value = 0.0;
};

struct Netlist
{
  std::string cell;
  std::vector<std::string> ports;
  std::vector<Device> devices;
  std::vector<Element> resistors;
  std::vector<Element> capacitors;
};

enum Terminal { Drain = 0, Gate = 1, Source = 2, Bulk = 3 };
const char *terminalName(int terminal);

// Read a number with an optional SPICE scale suffix (f, p, n, u, m, k, meg, g, t).
double parseSpiceNumber(const std::string &text);

// Read one .subckt written by Magic's ext2spice (X or M devices, R and C elements).
// Anything else, or a file without exactly one complete .subckt, throws Failure.
Netlist parseSpiceNetlist(std::istream &input, const std::string &source);
Netlist readSpiceNetlist(const std::string &path);

}  // namespace otpole
