// Sparse LU with a fixed pivot order

#pragma once

#include <Eigen/SparseCore>

#include <utility>
#include <vector>

namespace otpole {

// Factorises matrices of one fixed sparse pattern with a pivot order chosen once. Row swaps first
// bring a nonzero onto every diagonal (a voltage source's branch row and its node's KCL row), and
// a minimum-degree order of the symmetric pattern follows. The symbolic factor is built once, so
// each factorisation is a fixed sequence of sparse row updates without pivot search.
class StaticLu
{
public:
  // Analyse the pattern of matrix, a compressed column-major matrix. Each pair exchanges two rows.
  void analyse(const Eigen::SparseMatrix<double> &matrix, const std::vector<std::pair<int, int>> &rowSwaps);

  // Factorise values laid out as matrix.valuePtr() of the analysed matrix. Gives false when a
  // pivot is not finite or falls below 1e-14 of the largest entry of its row, which the fixed
  // order cannot recover from.
  bool factorise(const double *values);

  // Solve A x = b with the last good factors. x and b must be distinct vectors.
  void solve(const Eigen::VectorXd &b, Eigen::VectorXd &x) const;

  int size() const { return size_; }
  long factorNonZeros() const { return static_cast<long>(columns_.size()); }
  long updatesPerFactorisation() const { return updates_; }

private:
  int size_ = 0;
  std::vector<int> order_;        // original column of each pivot
  std::vector<int> rowOfPivot_;   // original row of each pivot row
  std::vector<int> entryStart_;   // per pivot row, the matrix entries that scatter into it
  std::vector<int> entryColumn_;  // pivot column of each entry
  std::vector<int> entryValue_;   // index of each entry in the value array
  std::vector<int> rowStart_;     // per pivot row, its L entries, diagonal and U entries in order
  std::vector<int> diagonal_;     // position of each diagonal entry
  std::vector<int> columns_;      // pivot column of each factor entry
  std::vector<double> factor_;
  long updates_ = 0;
  mutable std::vector<double> work_;
};

}  // namespace otpole
