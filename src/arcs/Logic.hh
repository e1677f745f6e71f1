// Logic levels and timing senses

#pragma once

#include "common/Waveform.hh"

#include <map>
#include <string>

namespace otpole {

enum class Level { Low, High };

enum class TimingSense { PositiveUnate, NegativeUnate };

// One level per named pin, ordered by name.
using InputVector = std::map<std::string, Level>;

Level levelOf(bool value);
bool isHigh(Level level);
Level opposite(Level level);
const char *levelName(Level level);

// Liberty spelling, e.g. positive_unate
const char *senseName(TimingSense sense);

// The output edge that an input edge gives under a sense
Edge outputEdge(TimingSense sense, Edge input);

}  // namespace otpole
