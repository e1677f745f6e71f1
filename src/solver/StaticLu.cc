// Sparse LU with a fixed pivot order

#include "solver/StaticLu.hh"

#include "common/Failure.hh"

#include <Eigen/OrderingMethods>

#include <algorithm>
#include <cmath>

namespace otpole {

void StaticLu::analyse(const Eigen::SparseMatrix<double> &matrix, const std::vector<std::pair<int, int>> &rowSwaps)
{
  size_ = static_cast<int>(matrix.rows());
  if (matrix.cols() != size_ || !matrix.isCompressed())
    throw Failure("solver: the LU needs a square compressed matrix");
  std::size_t n = static_cast<std::size_t>(size_);

  // apply the row swaps
  std::vector<int> swapped(n);
  for (std::size_t i = 0; i < n; ++i)
    swapped[i] = static_cast<int>(i);
  for (const auto &[a, b] : rowSwaps)
    std::swap(swapped[static_cast<std::size_t>(a)], swapped[static_cast<std::size_t>(b)]);
  std::vector<int> newRow(n);
  for (std::size_t i = 0; i < n; ++i)
    newRow[static_cast<std::size_t>(swapped[i])] = static_cast<int>(i);
  std::vector<Eigen::Triplet<double>> entries;
  const int *outer = matrix.outerIndexPtr(), *inner = matrix.innerIndexPtr();
  for (int column = 0; column < size_; ++column)
    for (int k = outer[column]; k < outer[column + 1]; ++k)
      entries.emplace_back(newRow[static_cast<std::size_t>(inner[k])], column, 1.0);
  Eigen::SparseMatrix<double> pattern(size_, size_);
  pattern.setFromTriplets(entries.begin(), entries.end());

  // order the pivots by minimum degree
  Eigen::AMDOrdering<int> ordering;
  Eigen::PermutationMatrix<Eigen::Dynamic, Eigen::Dynamic, int> permutation;
  ordering(pattern, permutation);
  order_.assign(permutation.indices().data(), permutation.indices().data() + size_);
  std::vector<int> position(n);
  for (std::size_t i = 0; i < n; ++i)
    position[static_cast<std::size_t>(order_[i])] = static_cast<int>(i);
  rowOfPivot_.resize(n);
  for (std::size_t i = 0; i < n; ++i)
    rowOfPivot_[i] = swapped[static_cast<std::size_t>(order_[i])];

  // list the matrix entries of each pivot row
  std::vector<std::vector<std::pair<int, int>>> rows(n);
  for (int column = 0; column < size_; ++column)
    for (int k = outer[column]; k < outer[column + 1]; ++k) {
      int pivotRow = position[static_cast<std::size_t>(newRow[static_cast<std::size_t>(inner[k])])];
      rows[static_cast<std::size_t>(pivotRow)].emplace_back(position[static_cast<std::size_t>(column)], k);
    }
  entryStart_.assign(1, 0);
  entryColumn_.clear();
  entryValue_.clear();
  for (const auto &row : rows) {
    for (const auto &[column, value] : row) {
      entryColumn_.push_back(column);
      entryValue_.push_back(value);
    }
    entryStart_.push_back(static_cast<int>(entryColumn_.size()));
  }

  // build the symbolic factor row by row
  std::vector<char> mark(n, 0);
  rowStart_.assign(1, 0);
  diagonal_.assign(n, -1);
  columns_.clear();
  for (std::size_t i = 0; i < n; ++i) {
    for (const auto &entry : rows[i])
      mark[static_cast<std::size_t>(entry.first)] = 1;
    mark[i] = 1;
    for (std::size_t k = 0; k < i; ++k) {
      if (!mark[k])
        continue;
      for (int p = diagonal_[k] + 1; p < rowStart_[k + 1]; ++p)
        mark[static_cast<std::size_t>(columns_[static_cast<std::size_t>(p)])] = 1;
    }
    for (std::size_t j = 0; j < n; ++j) {
      if (!mark[j])
        continue;
      if (j == i)
        diagonal_[i] = static_cast<int>(columns_.size());
      columns_.push_back(static_cast<int>(j));
      mark[j] = 0;
    }
    rowStart_.push_back(static_cast<int>(columns_.size()));
  }
  factor_.assign(columns_.size(), 0.0);
  work_.assign(n, 0.0);

  // count the multiply-adds of one factorisation
  updates_ = 0;
  for (std::size_t i = 0; i < n; ++i)
    for (int p = rowStart_[i]; p < diagonal_[i]; ++p) {
      std::size_t k = static_cast<std::size_t>(columns_[static_cast<std::size_t>(p)]);
      updates_ += rowStart_[k + 1] - diagonal_[k] - 1;
    }
}

bool StaticLu::factorise(const double *values)
{
  double *w = work_.data();
  for (int i = 0; i < size_; ++i) {
    // scatter the matrix row
    double largest = 0.0;
    for (int e = entryStart_[i]; e < entryStart_[i + 1]; ++e) {
      double value = values[entryValue_[e]];
      w[entryColumn_[e]] += value;
      largest = std::max(largest, std::abs(value));
    }

    // eliminate with the earlier pivot rows
    int diagonal = diagonal_[i];
    for (int p = rowStart_[i]; p < diagonal; ++p) {
      int k = columns_[p];
      double multiplier = w[k] / factor_[diagonal_[k]];
      w[k] = multiplier;
      for (int q = diagonal_[k] + 1; q < rowStart_[k + 1]; ++q)
        w[columns_[q]] -= multiplier * factor_[q];
    }

    // gather the factor row
    for (int p = rowStart_[i]; p < rowStart_[i + 1]; ++p) {
      factor_[p] = w[columns_[p]];
      w[columns_[p]] = 0.0;
    }
    double pivot = factor_[diagonal];
    if (!std::isfinite(pivot) || !(std::abs(pivot) > 1e-14 * largest)) {
      std::fill(work_.begin(), work_.end(), 0.0);
      return false;
    }
  }
  return true;
}

void StaticLu::solve(const Eigen::VectorXd &b, Eigen::VectorXd &x) const
{
  double *y = work_.data();

  // substitute forward through L
  for (int i = 0; i < size_; ++i) {
    double sum = b[rowOfPivot_[i]];
    for (int p = rowStart_[i]; p < diagonal_[i]; ++p)
      sum -= factor_[p] * y[columns_[p]];
    y[i] = sum;
  }

  // substitute back through U
  for (int i = size_ - 1; i >= 0; --i) {
    double sum = y[i];
    for (int p = diagonal_[i] + 1; p < rowStart_[i + 1]; ++p)
      sum -= factor_[p] * y[columns_[p]];
    y[i] = sum / factor_[diagonal_[i]];
  }

  // undo the column order
  for (int i = 0; i < size_; ++i) {
    x[order_[i]] = y[i];
    y[i] = 0.0;
  }
}

}  // namespace otpole
