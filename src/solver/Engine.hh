// Newton engine of the modified nodal equations

#pragma once

#include "solver/Circuit.hh"
#include "solver/StaticLu.hh"

#include <Eigen/SparseCore>
#include <Eigen/SparseLU>

#include <string>
#include <vector>

namespace otpole {

// How one nonlinear solve is posed.
struct NewtonSetup
{
  double time = 0.0;          // the time at which the sources are read
  double sourceScale = 1.0;   // below 1 during source stepping
  double shunt = 0.0;         // extra conductance from every node to ground during gmin stepping
  bool dynamic = false;       // charges take part, integrated over step
  bool trapezoidal = false;   // otherwise backward Euler
  double step = 0.0;
  bool holdInitialConditions = false;
  int maxIterations = 100;
  double stepLimit = 0.5;     // largest node voltage change of one iteration, in volts
  bool reuseFactors = false;  // keep earlier LU factors while they still converge fast
};

enum class NewtonOutcome { Converged, IterationLimit, ModelFailure, Singular, NotFinite };

// The unknowns are the node voltages followed by the source currents. The KCL row of a node sums
// the currents that leave it, and the row of a source holds its voltage. The sparse pattern is
// fixed when the engine is built and analysed once, both for the fixed-order LU that factorises
// each iteration and for Eigen's SparseLU, which takes over a factorisation whose pivot is too
// small for the fixed order. Every node has the deck's gmin to ground, in DC and transient alike.
//
// An iteration has converged when the residual of every row is within reltol of the largest
// current at its node plus abstol (a source row within reltol of its voltage plus vntol), and the
// update of every node is within reltol plus vntol (of every source current, reltol plus abstol).
// The update is then applied, and the node charges follow it along their Jacobian.
class Engine
{
public:
  Engine(const Circuit &circuit, const SimulatorOptions &tolerances);

  int nodeCount() const { return nodes_; }
  int size() const { return size_; }

  // Solve from solution() as the first guess. previousCharge and previousChargeCurrent hold the
  // node charges and their time derivatives at the last accepted point, which only a dynamic
  // setup reads.
  NewtonOutcome solve(const NewtonSetup &setup, const Eigen::VectorXd &previousCharge,
                      const Eigen::VectorXd &previousChargeCurrent);

  // Evaluate the node charges at solution() exactly, as the start of a transient needs.
  void refreshCharges(const NewtonSetup &setup);

  Eigen::VectorXd &solution() { return solution_; }
  const Eigen::VectorXd &solution() const { return solution_; }
  const Eigen::VectorXd &charge() const { return charge_; }
  const Eigen::VectorXd &chargeCurrent() const { return chargeCurrent_; }
  const std::string &problem() const { return problem_; }
  long matrixNonZeros() const { return static_cast<long>(matrix_.nonZeros()); }
  long factorNonZeros() const { return staticUsable_ ? staticLu_.factorNonZeros() : 0; }
  long factorUpdates() const { return staticUsable_ ? staticLu_.updatesPerFactorisation() : 0; }

  long iterations = 0;
  long factorisations = 0;
  long fallbackFactorisations = 0;  // the share of factorisations that Eigen's SparseLU made

private:
  void assemble(const NewtonSetup &setup, const Eigen::VectorXd &previousCharge,
                const Eigen::VectorXd &previousChargeCurrent);
  // The largest residual in units of its tolerance, so that 1 or less has converged.
  double residualMeasure() const;
  int slot(int row, int column) const;

  struct MosfetSlots
  {
    int terminal[4];  // gate, drain, source, bulk node numbers
    int entry[16];    // value slot of (row terminal, column terminal), -1 at ground
  };

  const Circuit &circuit_;
  SimulatorOptions tolerances_;
  int nodes_ = 0;
  int sources_ = 0;
  int size_ = 0;

  Eigen::SparseMatrix<double> matrix_;
  Eigen::SparseMatrix<double> chargeMatrix_;
  Eigen::SparseLU<Eigen::SparseMatrix<double>> lu_;
  StaticLu staticLu_;
  bool staticUsable_ = false;
  bool staticFactors_ = false;
  std::vector<double> conductanceValues_;
  std::vector<double> capacitanceValues_;
  std::vector<int> diagonal_;
  std::vector<char> limited_;
  std::vector<int> resistorSlots_;
  std::vector<MosfetSlots> mosfetSlots_;

  Eigen::VectorXd solution_;
  Eigen::VectorXd residual_;
  Eigen::VectorXd scale_;
  Eigen::VectorXd charge_;
  Eigen::VectorXd chargeCurrent_;
  Eigen::VectorXd update_;
  Eigen::VectorXd chargeChange_;
  std::vector<double> sourceValues_;
  bool factored_ = false;
  double factoredAlpha_ = 0.0;
  double factoredShunt_ = 0.0;
  bool factoredHold_ = false;
  std::string problem_;
};

}  // namespace otpole
