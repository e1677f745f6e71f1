// Input states of a cell

#pragma once

#include "arcs/BooleanFunction.hh"
#include "arcs/CellDescription.hh"
#include "arcs/Logic.hh"

#include <string>
#include <vector>

namespace otpole {

struct LeakageState
{
  InputVector inputs;
  std::string when;  // Liberty condition in port order, e.g. !A&SLEEP
  Level output = Level::Low;
};

struct TruthRow
{
  InputVector inputs;
  Level output = Level::Low;
};

// One input edge that moves the output from the opposite state
struct FunctionEdge
{
  Edge output = Edge::Rise;
  std::string pin;
  Edge input = Edge::Rise;
  InputVector before;
  InputVector after;
};

// Every vector of the pins, counting up with the first pin as the most significant
std::vector<InputVector> allInputVectors(const std::vector<std::string> &pins);

// The Liberty when string of a vector, pins in the given order
std::string whenCondition(const std::vector<std::string> &pins, const InputVector &inputs);

// Throws Failure naming the cell when the output function does not parse.
BooleanFunction outputFunction(const CellDescription &cell);

std::vector<LeakageState> leakageStates(const CellDescription &cell);

// The levels that the function stage checks by DC, one row per input vector
std::vector<TruthRow> truthTable(const CellDescription &cell);

// For each output edge, rise first, the first single-pin move that makes it, trying data pins
// before the enable. Throws Failure when the function never makes an edge.
std::vector<FunctionEdge> functionEdges(const CellDescription &cell);

}  // namespace otpole
