// Arc generator

#pragma once

#include "arcs/BooleanFunction.hh"
#include "arcs/CellDescription.hh"
#include "arcs/Logic.hh"

#include <string>
#include <vector>

namespace otpole {

struct EdgePair
{
  Edge input = Edge::Rise;
  Edge output = Edge::Rise;
};

struct Arc
{
  std::string relatedPin;
  std::string outputPin;
  InputVector sideStates;  // every other input, held while the related pin moves
  TimingSense sense = TimingSense::PositiveUnate;
  std::vector<EdgePair> edges;  // input rise first, then input fall
  bool enableArc = false;
  std::string timingType = "combinational";

  // e.g. SLEEP to X
  std::string name() const;

  // Throws Failure when the arc has no pairing for the input edge.
  Edge outputEdge(Edge input) const;
};

// How an isolation cell's enable pin isolates
struct EnablePolarity
{
  Level inactive;      // the level that lets data through
  Edge assertingEdge;  // the edge that moves the enable to its active level
};

// The arc generator reads the enable pin's active level here and nowhere else.
EnablePolarity enablePolarity(Level activeLevel);

// One arc per input pin in port order, every arc checked by checkArc.
// Throws Failure naming the cell and arc on any disagreement with the function.
std::vector<Arc> generateArcs(const CellDescription &cell);

// Throws Failure naming the arc when its side states leave the output independent of the pin,
// when its sense disagrees with the function's cofactors or the function is not unate in the pin,
// or when an edge pairing disagrees with the function.
void checkArc(const CellDescription &cell, const BooleanFunction &function, const Arc &arc);

}  // namespace otpole
