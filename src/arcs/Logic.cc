// Logic levels and timing senses

#include "arcs/Logic.hh"

namespace otpole {

Level levelOf(bool value)
{
  return value ? Level::High : Level::Low;
}

bool isHigh(Level level)
{
  return level == Level::High;
}

Level opposite(Level level)
{
  return level == Level::High ? Level::Low : Level::High;
}

const char *levelName(Level level)
{
  return level == Level::High ? "high" : "low";
}

const char *senseName(TimingSense sense)
{
  return sense == TimingSense::PositiveUnate ? "positive_unate" : "negative_unate";
}

Edge outputEdge(TimingSense sense, Edge input)
{
  return sense == TimingSense::PositiveUnate ? input : opposite(input);
}

}  // namespace otpole
