// Level-shifter decks

#pragma once

#include "measure/IsolationDecks.hh"

#include <map>
#include <string>
#include <vector>

namespace otpole {

// The volts of the source that a filled deck ties from each named node to ground, read from lines
// "vNAME NODE 0 VALUE" or "vNAME NODE 0 dc VALUE". Throws Failure on a node with no such source,
// with two of them, or with a value that is not a number.
std::map<std::string, double> railLevels(const std::string &deckText, const std::vector<std::string> &nodes);

// Values for decks/level_shifter_arc.sp. The input edge runs between VGND and the input rail's
// level in the setting. Each threshold is a share of the source that the filled deck ties to the
// pin's related rail, the input rail for the input and VPWR for X, so the template is filled once
// to read its sources and again with the thresholds. Throws Failure as isolationArcValues does, on
// a side pin, and on a setting without an input rail.
std::map<std::string, std::string> levelShifterArcValues(const std::string &templateText, const DeckSetting &setting,
                                                         const IsolationArcPoint &point);

// Values for decks/level_shifter_function.sp at one input state.
std::map<std::string, std::string> levelShifterFunctionValues(const DeckSetting &setting, const std::string &dataPin,
                                                              bool dataHigh);

// Values for decks/level_shifter_leakage.sp, whose two input states are written in the template.
std::map<std::string, std::string> levelShifterLeakageValues(const DeckSetting &setting, const std::string &dataPin);

}  // namespace otpole
