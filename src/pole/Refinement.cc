// Grid refinement of one arc and edge

#include "pole/Refinement.hh"

#include "common/Failure.hh"

#include <algorithm>
#include <cmath>
#include <limits>
#include <map>
#include <sstream>
#include <utility>

namespace otpole {

namespace {

void checkGrid(const ArcGrid &grid, const RefinementSettings &settings)
{
  // check the indices
  for (const auto *index : {&grid.slews, &grid.loads}) {
    const char *name = index == &grid.slews ? "slew" : "load";
    if (index->size() < 3)
      throw Failure(std::string("refinement: the ") + name + " index has fewer than three points");
    for (std::size_t i = 0; i < index->size(); ++i) {
      if (!std::isfinite((*index)[i]))
        throw Failure(std::string("refinement: the ") + name
                      + " index has a value that is not finite");
      if (i > 0 && !((*index)[i] > (*index)[i - 1]))
        throw Failure(std::string("refinement: the ") + name + " index does not increase");
    }
  }
  if (!(grid.slews.front() > 0.0))
    throw Failure("refinement: a slew is not positive");
  if (grid.loads.front() < 0.0)
    throw Failure("refinement: a load is negative");

  // check the points
  if (grid.points.size() != grid.slews.size())
    throw Failure("refinement: row count differs from the slew index");
  for (const auto &row : grid.points) {
    if (row.size() != grid.loads.size())
      throw Failure("refinement: column count differs from the load index");
    for (const PointFigures &point : row)
      if (!std::isfinite(point.initialDelay) || !(point.timeConstant > 0.0)
          || !std::isfinite(point.timeConstant))
        throw Failure("refinement: a point has td that is not finite or 1/P that is not positive");
  }

  // check the settings
  checkThresholds(settings.thresholds);
  if (!(settings.slewDerate > 0.0) || !std::isfinite(settings.slewDerate))
    throw Failure("refinement: slew_derate_from_library is not positive");
  if (!(settings.relativeBound > 0.0) || !(settings.absoluteBound > 0.0))
    throw Failure("refinement: a bound is not positive");
  if (settings.passes < 0)
    throw Failure("refinement: the pass limit is negative");
}

// Closed forms of td and 1/P over one block
struct BlockForms
{
  ClosedForm initialDelay;
  ClosedForm timeConstant;
};

class Predictor
{
public:
  Predictor(const ArcGrid &grid, const RefinementSettings &settings)
      : grid_(grid), settings_(settings)
  {
  }

  PointFigures figures(double slew, double load)
  {
    const BlockForms &forms = formsAt(slew, load);
    return {forms.initialDelay.evaluate(slew, load), forms.timeConstant.evaluate(slew, load)};
  }

  PointFigures residual(double slew, double load)
  {
    const BlockForms &forms = formsAt(slew, load);
    return {forms.initialDelay.worstResidual(), forms.timeConstant.worstResidual()};
  }

  TableFigures table(const PointFigures &figures) const
  {
    return tableFigures(figures, settings_.outputEdge, settings_.thresholds, settings_.slewDerate);
  }

  // The closed form at a point, limited by the simulated entries around it
  TableFigures fill(double slew, double load)
  {
    std::size_t row = simulatedPosition(grid_.slews, slew);
    std::size_t column = simulatedPosition(grid_.loads, load);
    bool slewSimulated = row < grid_.slews.size(), loadSimulated = column < grid_.loads.size();
    if (slewSimulated && loadSimulated)
      return table(grid_.points[row][column]);
    TableFigures predicted = table(figures(slew, load));

    // limit an added load along a simulated row
    std::vector<double> delays, transitions;
    if (slewSimulated) {
      for (const PointFigures &point : grid_.points[row]) {
        TableFigures entry = table(point);
        delays.push_back(entry.delay);
        transitions.push_back(entry.transition);
      }
      return limited(predicted, delays, transitions, intervalOf(grid_.loads, load));
    }

    // limit an added slew along the load's column, or along the load-limited fills of the rows
    for (std::size_t i = 0; i < grid_.slews.size(); ++i) {
      TableFigures entry =
          loadSimulated ? table(grid_.points[i][column]) : fill(grid_.slews[i], load);
      delays.push_back(entry.delay);
      transitions.push_back(entry.transition);
    }
    return limited(predicted, delays, transitions, intervalOf(grid_.slews, slew));
  }

private:
  // Position of a value in a simulated index, or the index's size when it is not there
  static std::size_t simulatedPosition(const std::vector<double> &index, double value)
  {
    return std::size_t(std::find(index.begin(), index.end(), value) - index.begin());
  }

  // Interval of the simulated index that holds a value, which blockStart has already placed inside
  static std::size_t intervalOf(const std::vector<double> &index, double value)
  {
    auto upper = std::upper_bound(index.begin(), index.end(), value);
    return std::min(std::size_t(upper - index.begin()) - 1, index.size() - 2);
  }

  static TableFigures limited(const TableFigures &predicted, const std::vector<double> &delays,
                              const std::vector<double> &transitions, std::size_t interval)
  {
    return {monotoneLimit(predicted.delay, delays, interval),
            monotoneLimit(predicted.transition, transitions, interval)};
  }

  const BlockForms &formsAt(double slew, double load)
  {
    std::size_t slewStart = blockStart(grid_.slews, slew, true);
    std::size_t loadStart = blockStart(grid_.loads, load, false);
    auto key = std::make_pair(slewStart, loadStart);
    auto found = forms_.find(key);
    if (found != forms_.end())
      return found->second;

    // gather the 3 by 3 block of simulated points
    std::vector<double> slews(grid_.slews.begin() + slewStart, grid_.slews.begin() + slewStart + 3);
    std::vector<double> loads(grid_.loads.begin() + loadStart, grid_.loads.begin() + loadStart + 3);
    std::vector<std::vector<double>> initialDelays(3), timeConstants(3);
    for (std::size_t i = 0; i < 3; ++i)
      for (std::size_t j = 0; j < 3; ++j) {
        const PointFigures &point = grid_.points[slewStart + i][loadStart + j];
        initialDelays[i].push_back(point.initialDelay);
        timeConstants[i].push_back(point.timeConstant);
      }

    // fit both figures
    BlockForms forms{fitClosedForm(slews, loads, initialDelays),
                     fitClosedForm(slews, loads, timeConstants)};
    return forms_.emplace(key, std::move(forms)).first->second;
  }

  const ArcGrid &grid_;
  const RefinementSettings &settings_;
  std::map<std::pair<std::size_t, std::size_t>, BlockForms> forms_;
};

// Move both tables onto new indices, keeping each entry whose slew and load were there already
void fillTables(Predictor &predictor, RefinedArc &refined, const std::vector<double> &slews,
                const std::vector<double> &loads)
{
  const std::vector<double> &oldSlews = refined.delay.index1, &oldLoads = refined.delay.index2;
  LookupTable delay, transition;
  delay.index1 = transition.index1 = slews;
  delay.index2 = transition.index2 = loads;
  for (double slew : slews) {
    delay.values.emplace_back();
    transition.values.emplace_back();
    auto row = std::find(oldSlews.begin(), oldSlews.end(), slew);
    for (double load : loads) {
      auto column = std::find(oldLoads.begin(), oldLoads.end(), load);
      if (row != oldSlews.end() && column != oldLoads.end()) {
        std::size_t i = std::size_t(row - oldSlews.begin()), j = std::size_t(column - oldLoads.begin());
        delay.values.back().push_back(refined.delay.values[i][j]);
        transition.values.back().push_back(refined.transition.values[i][j]);
        continue;
      }
      TableFigures filled = predictor.fill(slew, load);
      delay.values.back().push_back(filled.delay);
      transition.values.back().push_back(filled.transition);
    }
  }
  refined.delay = std::move(delay);
  refined.transition = std::move(transition);
}

// Keep the prediction with the larger bound ratio, the first one on a tie
const MidpointPrediction &worseOf(const MidpointPrediction &first, const MidpointPrediction &second)
{
  return second.boundRatio() > first.boundRatio() ? second : first;
}

std::string describe(const MidpointPrediction &prediction)
{
  const FigureCheck &check =
      prediction.delay.boundRatio >= prediction.transition.boundRatio ? prediction.delay
                                                                      : prediction.transition;
  const char *table =
      prediction.delay.boundRatio >= prediction.transition.boundRatio ? "delay" : "transition";
  std::ostringstream text;
  text << table << " at " << midpointKindName(prediction.kind) << " midpoint (" << prediction.slew
       << " s, " << prediction.load << " F), bilinear " << check.interpolated
       << " s against closed form " << check.predicted << " s, the block's forms miss its "
       << "simulated points by up to " << prediction.formResidual.initialDelay << " s in td and "
       << prediction.formResidual.timeConstant << " s in 1/P";
  return text.str();
}

}  // namespace

FigureCheck checkFigure(double predicted, double interpolated, double relativeBound,
                        double absoluteBound)
{
  if (!std::isfinite(predicted) || !std::isfinite(interpolated))
    throw Failure("refinement: a prediction or an interpolated entry is not finite");

  // compare against both bounds
  FigureCheck check;
  check.predicted = predicted;
  check.interpolated = interpolated;
  check.difference = interpolated - predicted;
  double size = std::abs(check.difference);
  double relativeLimit = relativeBound * std::abs(predicted);
  check.miss = size > absoluteBound && size > relativeLimit;

  // express the difference in units of the looser bound
  double absoluteRatio = size / absoluteBound;
  double infinity = std::numeric_limits<double>::infinity();
  double relativeRatio =
      relativeLimit > 0.0 ? size / relativeLimit : (size > 0.0 ? infinity : 0.0);
  check.boundRatio = std::min(absoluteRatio, relativeRatio);
  return check;
}

const char *midpointKindName(MidpointKind kind)
{
  switch (kind) {
  case MidpointKind::Slew:
    return "slew";
  case MidpointKind::Load:
    return "load";
  case MidpointKind::Centre:
    return "centre";
  }
  return "unknown";
}

const char *axisName(Axis axis)
{
  return axis == Axis::Slew ? "slew" : "load";
}

double MidpointPrediction::boundRatio() const
{
  return std::max(delay.boundRatio, transition.boundRatio);
}

std::size_t blockStart(const std::vector<double> &index, double value, bool logarithmic)
{
  std::size_t count = index.size();
  if (count < 3)
    throw Failure("refinement: an index has fewer than three points");
  if (!(value >= index.front() && value <= index.back()))
    throw Failure("refinement: a point lies outside the simulated grid");
  if (logarithmic && !(index.front() > 0.0))
    throw Failure("refinement: a slew is not positive");

  // find the interval that holds the value
  auto upper = std::upper_bound(index.begin(), index.end(), value);
  std::size_t interval = std::min(std::size_t(upper - index.begin()) - 1, count - 2);

  // take the candidate block whose centre is nearest
  auto coordinate = [logarithmic](double x) { return logarithmic ? std::log(x) : x; };
  std::size_t best = 0;
  double bestDistance = std::numeric_limits<double>::infinity();
  for (std::size_t start : {interval == 0 ? std::size_t(0) : interval - 1, interval}) {
    std::size_t clamped = std::min(start, count - 3);
    double distance = std::abs(coordinate(index[clamped + 1]) - coordinate(value));
    if (distance < bestDistance) {
      best = clamped;
      bestDistance = distance;
    }
  }
  return best;
}

double monotoneLimit(double predicted, const std::vector<double> &values, std::size_t interval)
{
  if (values.size() < 2 || interval + 1 >= values.size())
    throw Failure("refinement: a limit needs two simulated entries around its interval");
  if (!std::isfinite(predicted))
    throw Failure("refinement: a prediction to limit is not finite");
  for (double value : values)
    if (!std::isfinite(value))
      throw Failure("refinement: a simulated entry is not finite");

  // look at the simulated entries from interval - 1 to interval + 2
  std::size_t first = interval == 0 ? 0 : interval - 1;
  std::size_t last = std::min(interval + 2, values.size() - 1);
  bool rising = true, falling = true;
  for (std::size_t k = first; k < last; ++k) {
    rising = rising && values[k + 1] >= values[k];
    falling = falling && values[k + 1] <= values[k];
  }
  if (!rising && !falling)
    return predicted;

  // hold the prediction between the interval's ends
  double low = std::min(values[interval], values[interval + 1]);
  double high = std::max(values[interval], values[interval + 1]);
  return std::clamp(predicted, low, high);
}

TableFigures filledEntry(const ArcGrid &grid, const RefinementSettings &settings, double slew, double load)
{
  checkGrid(grid, settings);
  Predictor predictor(grid, settings);
  return predictor.fill(slew, load);
}

RefinedArc refineArc(const ArcGrid &grid, const RefinementSettings &settings)
{
  checkGrid(grid, settings);
  Predictor predictor(grid, settings);

  // fill both tables with the measured entries
  RefinedArc result;
  result.delay.index1 = result.transition.index1 = grid.slews;
  result.delay.index2 = result.transition.index2 = grid.loads;
  for (std::size_t i = 0; i < grid.slews.size(); ++i) {
    result.delay.values.emplace_back();
    result.transition.values.emplace_back();
    for (std::size_t j = 0; j < grid.loads.size(); ++j) {
      TableFigures entry = predictor.table(grid.points[i][j]);
      result.delay.values[i].push_back(entry.delay);
      result.transition.values[i].push_back(entry.transition);
    }
  }

  for (int pass = 1;; ++pass) {
    const std::vector<double> slews = result.delay.index1;
    const std::vector<double> loads = result.delay.index2;

    // list the midpoints of the current grid
    std::vector<std::pair<MidpointKind, std::pair<double, double>>> points;
    for (double load : loads)
      for (std::size_t i = 0; i + 1 < slews.size(); ++i)
        points.push_back({MidpointKind::Slew, {0.5 * (slews[i] + slews[i + 1]), load}});
    for (double slew : slews)
      for (std::size_t j = 0; j + 1 < loads.size(); ++j)
        points.push_back({MidpointKind::Load, {slew, 0.5 * (loads[j] + loads[j + 1])}});
    for (std::size_t i = 0; i + 1 < slews.size(); ++i)
      for (std::size_t j = 0; j + 1 < loads.size(); ++j)
        points.push_back({MidpointKind::Centre,
                          {0.5 * (slews[i] + slews[i + 1]), 0.5 * (loads[j] + loads[j + 1])}});

    // predict each one and compare with the tables
    // A cell centre that misses adds its slew, because the form is linear in C: the new row meets
    // the centre, and a miss that remains there shows up in the next pass as a load midpoint.
    std::map<double, AddedIndex> addedSlews, addedLoads;
    std::size_t misses = 0;
    const MidpointPrediction *worst = nullptr;
    std::size_t firstOfPass = result.midpoints.size();
    for (const auto &[kind, point] : points) {
      MidpointPrediction prediction;
      prediction.pass = pass;
      prediction.kind = kind;
      prediction.slew = point.first;
      prediction.load = point.second;
      prediction.figures = predictor.figures(point.first, point.second);
      prediction.formResidual = predictor.residual(point.first, point.second);
      TableFigures predicted = predictor.fill(point.first, point.second);
      prediction.delay =
          checkFigure(predicted.delay, result.delay.interpolate(point.first, point.second),
                      settings.relativeBound, settings.absoluteBound);
      prediction.transition = checkFigure(
          predicted.transition, result.transition.interpolate(point.first, point.second),
          settings.relativeBound, settings.absoluteBound);
      result.midpoints.push_back(prediction);
      if (!prediction.miss())
        continue;

      // keep the worst miss for each added value
      ++misses;
      Axis axis = kind == MidpointKind::Load ? Axis::Load : Axis::Slew;
      double value = axis == Axis::Slew ? prediction.slew : prediction.load;
      auto &added = axis == Axis::Slew ? addedSlews : addedLoads;
      auto found = added.find(value);
      if (found == added.end())
        added.emplace(value, AddedIndex{axis, value, pass, prediction});
      else
        found->second.cause = worseOf(found->second.cause, prediction);
    }
    for (std::size_t k = firstOfPass; k < result.midpoints.size(); ++k)
      worst = worst ? &worseOf(*worst, result.midpoints[k]) : &result.midpoints[k];

    // stop when no midpoint misses
    if (misses == 0) {
      result.passes = pass - 1;
      result.worst = *worst;
      return result;
    }
    if (pass > settings.passes) {
      std::ostringstream text;
      text << "refinement: " << misses << " midpoints still miss the bound after "
           << settings.passes << " passes, worst " << describe(*worst);
      throw Failure(text.str());
    }

    // merge the added values into the indices
    std::vector<double> newSlews = slews, newLoads = loads;
    for (const auto &[value, added] : addedSlews) {
      newSlews.push_back(value);
      result.added.push_back(added);
    }
    for (const auto &[value, added] : addedLoads) {
      newLoads.push_back(value);
      result.added.push_back(added);
    }
    std::sort(newSlews.begin(), newSlews.end());
    std::sort(newLoads.begin(), newLoads.end());

    // keep the old entries and fill the new ones from the closed form
    fillTables(predictor, result, newSlews, newLoads);
  }
}

void extendArc(const ArcGrid &grid, const RefinementSettings &settings, RefinedArc &refined,
               const std::vector<double> &slews, const std::vector<double> &loads)
{
  checkGrid(grid, settings);
  refined.delay.check();
  refined.transition.check();
  if (refined.transition.index1 != refined.delay.index1 || refined.transition.index2 != refined.delay.index2)
    throw Failure("refinement: the delay and transition tables of an arc differ in their indices");

  // check that the new indices increase, keep every current value and stay on the grid
  for (const auto *index : {&slews, &loads}) {
    const auto &current = index == &slews ? refined.delay.index1 : refined.delay.index2;
    const auto &simulated = index == &slews ? grid.slews : grid.loads;
    const char *name = index == &slews ? "slew" : "load";
    for (std::size_t k = 1; k < index->size(); ++k)
      if (!((*index)[k] > (*index)[k - 1]))
        throw Failure(std::string("refinement: the extended ") + name + " index does not increase");
    for (double value : current)
      if (!std::binary_search(index->begin(), index->end(), value))
        throw Failure(std::string("refinement: the extended ") + name + " index drops a value");
    if (index->empty() || index->front() < simulated.front() || index->back() > simulated.back())
      throw Failure(std::string("refinement: the extended ") + name
                    + " index leaves the simulated grid, where the closed form cannot fill it");
  }

  // list each new value as added to match the other edge
  std::vector<AddedIndex> additions;
  for (const auto *index : {&slews, &loads}) {
    const auto &current = index == &slews ? refined.delay.index1 : refined.delay.index2;
    for (double value : *index)
      if (std::find(current.begin(), current.end(), value) == current.end()) {
        AddedIndex added;
        added.axis = index == &slews ? Axis::Slew : Axis::Load;
        added.value = value;
        added.fromOtherEdge = true;
        additions.push_back(added);
      }
  }

  // keep the current entries and fill the new ones
  Predictor predictor(grid, settings);
  fillTables(predictor, refined, slews, loads);
  refined.added.insert(refined.added.end(), additions.begin(), additions.end());
}

}  // namespace otpole
