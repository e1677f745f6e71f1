// Newton engine of the modified nodal equations

#include "solver/Engine.hh"

#include "common/Failure.hh"

#include <algorithm>
#include <cmath>

namespace otpole {

namespace {

// Conductance that holds an .ic node at its value during the operating point.
const double holdConductance = 1e10;

double voltageAt(const Eigen::VectorXd &x, int node)
{
  return node < 0 ? 0.0 : x[node];
}

}  // namespace

Engine::Engine(const Circuit &circuit, const SimulatorOptions &tolerances)
    : circuit_(circuit), tolerances_(tolerances)
{
  nodes_ = circuit.nodeCount();
  sources_ = circuit.sourceCount();
  size_ = nodes_ + sources_;
  if (nodes_ == 0)
    throw Failure("circuit " + circuit.title + " has no node");

  // collect the pattern
  std::vector<Eigen::Triplet<double>> entries;
  auto add = [&](int row, int column) {
    if (row >= 0 && column >= 0)
      entries.emplace_back(row, column, 0.0);
  };
  for (int i = 0; i < nodes_; ++i)
    add(i, i);
  for (const CircuitResistor &r : circuit.resistors) {
    add(r.nodeA, r.nodeA), add(r.nodeB, r.nodeB), add(r.nodeA, r.nodeB), add(r.nodeB, r.nodeA);
  }
  for (const CircuitCapacitor &c : circuit.capacitors) {
    add(c.nodeA, c.nodeA), add(c.nodeB, c.nodeB), add(c.nodeA, c.nodeB), add(c.nodeB, c.nodeA);
  }
  for (int k = 0; k < sources_; ++k) {
    const CircuitSource &s = circuit.sources[static_cast<std::size_t>(k)];
    int branch = nodes_ + k;
    add(s.positive, branch), add(branch, s.positive), add(s.negative, branch), add(branch, s.negative);
  }
  for (const CircuitMosfet &m : circuit.mosfets) {
    int terminal[4] = {m.gate, m.drain, m.source, m.bulk};
    for (int r = 0; r < 4; ++r)
      for (int c = 0; c < 4; ++c)
        add(terminal[r], terminal[c]);
  }
  matrix_.resize(size_, size_);
  matrix_.setFromTriplets(entries.begin(), entries.end());
  matrix_.makeCompressed();
  chargeMatrix_ = matrix_;

  // place the linear stamps
  std::size_t count = static_cast<std::size_t>(matrix_.nonZeros());
  conductanceValues_.assign(count, 0.0);
  capacitanceValues_.assign(count, 0.0);
  auto stamp = [&](std::vector<double> &values, int a, int b, double value) {
    if (a >= 0)
      values[static_cast<std::size_t>(slot(a, a))] += value;
    if (b >= 0)
      values[static_cast<std::size_t>(slot(b, b))] += value;
    if (a >= 0 && b >= 0) {
      values[static_cast<std::size_t>(slot(a, b))] -= value;
      values[static_cast<std::size_t>(slot(b, a))] -= value;
    }
  };
  for (int i = 0; i < nodes_; ++i) {
    diagonal_.push_back(slot(i, i));
    conductanceValues_[static_cast<std::size_t>(diagonal_.back())] += tolerances_.gmin;
  }
  for (const CircuitResistor &r : circuit.resistors)
    stamp(conductanceValues_, r.nodeA, r.nodeB, r.conductance);
  for (const CircuitCapacitor &c : circuit.capacitors)
    stamp(capacitanceValues_, c.nodeA, c.nodeB, c.capacitance);
  for (int k = 0; k < sources_; ++k) {
    const CircuitSource &s = circuit.sources[static_cast<std::size_t>(k)];
    int branch = nodes_ + k;
    if (s.positive >= 0) {
      conductanceValues_[static_cast<std::size_t>(slot(s.positive, branch))] += 1.0;
      conductanceValues_[static_cast<std::size_t>(slot(branch, s.positive))] += 1.0;
    }
    if (s.negative >= 0) {
      conductanceValues_[static_cast<std::size_t>(slot(s.negative, branch))] -= 1.0;
      conductanceValues_[static_cast<std::size_t>(slot(branch, s.negative))] -= 1.0;
    }
  }

  // find the nonlinear slots
  for (const CircuitMosfet &m : circuit.mosfets) {
    MosfetSlots slots;
    int terminal[4] = {m.gate, m.drain, m.source, m.bulk};
    for (int r = 0; r < 4; ++r) {
      slots.terminal[r] = terminal[r];
      for (int c = 0; c < 4; ++c)
        slots.entry[r * 4 + c] = terminal[r] >= 0 && terminal[c] >= 0 ? slot(terminal[r], terminal[c]) : -1;
    }
    mosfetSlots_.push_back(slots);
  }

  // mark the nodes whose steps are limited
  // A node that a grounded source drives is left free, because its source row sets it exactly.
  limited_.assign(static_cast<std::size_t>(nodes_), 1);
  for (const CircuitSource &s : circuit.sources) {
    if (s.negative < 0 && s.positive >= 0)
      limited_[static_cast<std::size_t>(s.positive)] = 0;
    if (s.positive < 0 && s.negative >= 0)
      limited_[static_cast<std::size_t>(s.negative)] = 0;
  }

  // pair the source rows with node rows
  // Exchanging a source's branch row with the KCL row of one of its nodes puts a nonzero on every
  // diagonal, which the fixed pivot order needs. Only a loop of sources leaves a branch unpaired.
  std::vector<std::pair<int, int>> swaps;
  std::vector<char> taken(static_cast<std::size_t>(nodes_), 0);
  staticUsable_ = true;
  for (int k = 0; k < sources_; ++k) {
    const CircuitSource &s = circuit.sources[static_cast<std::size_t>(k)];
    int node = -1;
    for (int candidate : {s.positive, s.negative})
      if (node < 0 && candidate >= 0 && !taken[static_cast<std::size_t>(candidate)])
        node = candidate;
    if (node < 0) {
      staticUsable_ = false;
      break;
    }
    taken[static_cast<std::size_t>(node)] = 1;
    swaps.emplace_back(node, nodes_ + k);
  }

  // analyse the pattern once
  std::copy(conductanceValues_.begin(), conductanceValues_.end(), matrix_.valuePtr());
  lu_.analyzePattern(matrix_);
  if (staticUsable_)
    staticLu_.analyse(matrix_, swaps);

  solution_ = Eigen::VectorXd::Zero(size_);
  residual_ = Eigen::VectorXd::Zero(size_);
  update_ = Eigen::VectorXd::Zero(size_);
  scale_ = Eigen::VectorXd::Zero(nodes_);
  charge_ = Eigen::VectorXd::Zero(nodes_);
  chargeCurrent_ = Eigen::VectorXd::Zero(nodes_);
  chargeChange_ = Eigen::VectorXd::Zero(size_);
  sourceValues_.assign(static_cast<std::size_t>(sources_), 0.0);
}

int Engine::slot(int row, int column) const
{
  const int *inner = matrix_.innerIndexPtr();
  const int *outer = matrix_.outerIndexPtr();
  const int *begin = inner + outer[column], *end = inner + outer[column + 1];
  const int *found = std::lower_bound(begin, end, row);
  if (found == end || *found != row)
    throw Failure("solver: matrix entry missing from the pattern");
  return static_cast<int>(found - inner);
}

void Engine::assemble(const NewtonSetup &setup, const Eigen::VectorXd &previousCharge,
                      const Eigen::VectorXd &previousChargeCurrent)
{
  const Eigen::VectorXd &x = solution_;
  double alpha = setup.dynamic ? (setup.trapezoidal ? 2.0 : 1.0) / setup.step : 0.0;
  double *values = matrix_.valuePtr();
  double *chargeValues = chargeMatrix_.valuePtr();

  // start from the linear part
  std::size_t count = conductanceValues_.size();
  for (std::size_t k = 0; k < count; ++k) {
    values[k] = conductanceValues_[k] + alpha * capacitanceValues_[k];
    chargeValues[k] = capacitanceValues_[k];
  }
  residual_.setZero();
  scale_.setZero();
  charge_.setZero();

  // add the shunts to ground
  double shunt = tolerances_.gmin + setup.shunt;
  for (int i = 0; i < nodes_; ++i) {
    residual_[i] += shunt * x[i];
    values[diagonal_[static_cast<std::size_t>(i)]] += setup.shunt;
  }

  // add the resistors and capacitors
  for (const CircuitResistor &r : circuit_.resistors) {
    double current = r.conductance * (voltageAt(x, r.nodeA) - voltageAt(x, r.nodeB));
    if (r.nodeA >= 0) {
      residual_[r.nodeA] += current;
      scale_[r.nodeA] += std::abs(current);
    }
    if (r.nodeB >= 0) {
      residual_[r.nodeB] -= current;
      scale_[r.nodeB] += std::abs(current);
    }
  }
  for (const CircuitCapacitor &c : circuit_.capacitors) {
    double charge = c.capacitance * (voltageAt(x, c.nodeA) - voltageAt(x, c.nodeB));
    if (c.nodeA >= 0)
      charge_[c.nodeA] += charge;
    if (c.nodeB >= 0)
      charge_[c.nodeB] -= charge;
  }

  // add the sources
  for (int k = 0; k < sources_; ++k) {
    const CircuitSource &s = circuit_.sources[static_cast<std::size_t>(k)];
    double current = x[nodes_ + k];
    if (s.positive >= 0) {
      residual_[s.positive] += current;
      scale_[s.positive] += std::abs(current);
    }
    if (s.negative >= 0) {
      residual_[s.negative] -= current;
      scale_[s.negative] += std::abs(current);
    }
    double target = setup.sourceScale * s.at(setup.time);
    sourceValues_[static_cast<std::size_t>(k)] = target;
    residual_[nodes_ + k] = voltageAt(x, s.positive) - voltageAt(x, s.negative) - target;
  }

  // add the transistors
  MosfetEval device;
  JunctionEval junction;
  for (std::size_t index = 0; index < circuit_.mosfets.size(); ++index) {
    const CircuitMosfet &m = circuit_.mosfets[index];
    const MosfetSlots &slots = mosfetSlots_[index];
    double vg = voltageAt(x, m.gate), vd = voltageAt(x, m.drain), vs = voltageAt(x, m.source),
           vb = voltageAt(x, m.bulk);
    m.model->evaluate(vg - vb, vd - vb, vs - vb, device);

    // gather the terminal figures
    double current[4] = {0.0, device.drainCurrent, -(device.drainCurrent + device.bulkCurrent), device.bulkCurrent};
    double charge[4] = {device.gateCharge, device.drainCharge, device.sourceCharge, device.bulkCharge};
    double currentGradient[4][3] = {{0.0, 0.0, 0.0}, {}, {}, {}};
    double chargeGradient[4][3];
    for (int j = 0; j < 3; ++j) {
      currentGradient[1][j] = device.drainCurrentGrad[j];
      currentGradient[2][j] = -(device.drainCurrentGrad[j] + device.bulkCurrentGrad[j]);
      currentGradient[3][j] = device.bulkCurrentGrad[j];
      chargeGradient[0][j] = device.gateChargeGrad[j];
      chargeGradient[1][j] = device.drainChargeGrad[j];
      chargeGradient[2][j] = device.sourceChargeGrad[j];
      chargeGradient[3][j] = device.bulkChargeGrad[j];
    }

    // add the drain and source junctions
    if (m.junction) {
      for (int side = 1; side <= 2; ++side) {
        double area = side == 1 ? m.drainArea : m.sourceArea;
        double perimeter = side == 1 ? m.drainPerimeter : m.sourcePerimeter;
        if (area <= 0 && perimeter <= 0)
          continue;
        m.junction->evaluate((side == 1 ? vd : vs) - vb, area, perimeter, m.junctionWidth, junction);
        current[side] += junction.current;
        current[3] -= junction.current;
        charge[side] += junction.charge;
        charge[3] -= junction.charge;
        currentGradient[side][side] += junction.conductance;
        currentGradient[3][side] -= junction.conductance;
        chargeGradient[side][side] += junction.capacitance;
        chargeGradient[3][side] -= junction.capacitance;
      }
    }

    // stamp the connected terminals
    double multiplier = m.multiplier;
    for (int r = 0; r < 4; ++r) {
      int node = slots.terminal[r];
      if (node < 0)
        continue;
      residual_[node] += multiplier * current[r];
      scale_[node] += multiplier * std::abs(current[r]);
      charge_[node] += multiplier * charge[r];
      double bulkCurrent = -(currentGradient[r][0] + currentGradient[r][1] + currentGradient[r][2]);
      double bulkCharge = -(chargeGradient[r][0] + chargeGradient[r][1] + chargeGradient[r][2]);
      for (int c = 0; c < 4; ++c) {
        int entry = slots.entry[r * 4 + c];
        if (entry < 0)
          continue;
        double dCurrent = c < 3 ? currentGradient[r][c] : bulkCurrent;
        double dCharge = c < 3 ? chargeGradient[r][c] : bulkCharge;
        values[entry] += multiplier * (dCurrent + alpha * dCharge);
        chargeValues[entry] += multiplier * dCharge;
      }
    }
  }

  // hold the .ic nodes
  if (setup.holdInitialConditions) {
    for (const auto &[node, volts] : circuit_.initialConditions) {
      double current = holdConductance * (x[node] - volts);
      residual_[node] += current;
      scale_[node] += std::abs(current);
      values[diagonal_[static_cast<std::size_t>(node)]] += holdConductance;
    }
  }

  // add the charge currents of the integration rule
  if (setup.dynamic) {
    for (int i = 0; i < nodes_; ++i) {
      double flow = alpha * (charge_[i] - previousCharge[i]) - (setup.trapezoidal ? previousChargeCurrent[i] : 0.0);
      chargeCurrent_[i] = flow;
      residual_[i] += flow;
      scale_[i] += std::abs(flow);
    }
  } else {
    chargeCurrent_.setZero();
  }
}

double Engine::residualMeasure() const
{
  // scale each row by its tolerance
  double worst = 0.0;
  for (int i = 0; i < nodes_; ++i)
    worst = std::max(worst, std::abs(residual_[i]) / (tolerances_.reltol * scale_[i] + tolerances_.abstol));
  for (int k = 0; k < sources_; ++k) {
    const CircuitSource &s = circuit_.sources[static_cast<std::size_t>(k)];
    double level = std::max({std::abs(voltageAt(solution_, s.positive)), std::abs(voltageAt(solution_, s.negative)),
                             std::abs(sourceValues_[static_cast<std::size_t>(k)])});
    worst = std::max(worst, std::abs(residual_[nodes_ + k]) / (tolerances_.reltol * level + tolerances_.vntol));
  }
  return worst;
}

NewtonOutcome Engine::solve(const NewtonSetup &setup, const Eigen::VectorXd &previousCharge,
                            const Eigen::VectorXd &previousChargeCurrent)
{
  problem_.clear();
  double lastMeasure = 0.0;
  for (int iteration = 1; iteration <= setup.maxIterations; ++iteration) {
    // load the equations at the present guess
    try {
      assemble(setup, previousCharge, previousChargeCurrent);
    } catch (const Failure &failure) {
      problem_ = failure.what();
      return NewtonOutcome::ModelFailure;
    }
    ++iterations;
    if (!residual_.allFinite()) {
      problem_ = "residual not finite";
      return NewtonOutcome::NotFinite;
    }
    double measure = residualMeasure();
    bool residualSmall = measure <= 1.0;

    // factorise unless the last factors still serve
    // A transient may keep the factors of an earlier iteration or step while the integration
    // coefficient and shunts are unchanged and the residual keeps falling fast, which saves most
    // factorisations on quiet stretches. The convergence tests are the same either way.
    double alpha = setup.dynamic ? (setup.trapezoidal ? 2.0 : 1.0) / setup.step : 0.0;
    bool reuse = setup.reuseFactors && factored_ && alpha == factoredAlpha_ && setup.shunt == factoredShunt_
        && setup.holdInitialConditions == factoredHold_ && (iteration == 1 || measure < 0.25 * lastMeasure);
    lastMeasure = measure;
    if (!reuse) {
      factored_ = false;
      ++factorisations;
      staticFactors_ = staticUsable_ && staticLu_.factorise(matrix_.valuePtr());
      if (!staticFactors_) {
        ++fallbackFactorisations;
        lu_.factorize(matrix_);
        if (lu_.info() != Eigen::Success) {
          problem_ = "singular matrix: " + lu_.lastErrorMessage();
          return NewtonOutcome::Singular;
        }
      }
      factored_ = true;
      factoredAlpha_ = alpha;
      factoredShunt_ = setup.shunt;
      factoredHold_ = setup.holdInitialConditions;
    }
    if (staticFactors_)
      staticLu_.solve(residual_, update_);
    else
      update_ = lu_.solve(residual_);
    if (!update_.allFinite()) {
      problem_ = "update not finite";
      return NewtonOutcome::NotFinite;
    }

    // limit the voltage steps and test the update
    bool updateSmall = true;
    for (int i = 0; i < size_; ++i) {
      double change = -update_[i];
      if (i < nodes_ && limited_[static_cast<std::size_t>(i)] && std::abs(change) > setup.stepLimit) {
        change = std::copysign(setup.stepLimit, change);
        updateSmall = false;
      }
      double before = solution_[i], after = before + change;
      double floor = i < nodes_ ? tolerances_.vntol : tolerances_.abstol;
      if (std::abs(change) > tolerances_.reltol * std::max(std::abs(before), std::abs(after)) + floor)
        updateSmall = false;
      update_[i] = change;
      solution_[i] = after;
    }

    if (residualSmall && updateSmall) {
      // carry the charges to the accepted solution along their Jacobian
      chargeChange_.noalias() = chargeMatrix_ * update_;
      for (int i = 0; i < nodes_; ++i)
        charge_[i] += chargeChange_[i];
      if (setup.dynamic) {
        for (int i = 0; i < nodes_; ++i)
          chargeCurrent_[i] = alpha * (charge_[i] - previousCharge[i])
              - (setup.trapezoidal ? previousChargeCurrent[i] : 0.0);
      }
      return NewtonOutcome::Converged;
    }
  }
  problem_ = "no convergence in " + std::to_string(setup.maxIterations) + " Newton iterations";
  return NewtonOutcome::IterationLimit;
}

void Engine::refreshCharges(const NewtonSetup &setup)
{
  NewtonSetup still = setup;
  still.dynamic = false;
  assemble(still, charge_, chargeCurrent_);
}

}  // namespace otpole
