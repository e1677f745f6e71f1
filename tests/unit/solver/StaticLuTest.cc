// Fixed-order LU tests

#include "solver/StaticLu.hh"

#include <gtest/gtest.h>

#include <Eigen/Dense>

#include <random>

using namespace otpole;

namespace {

// A nodal matrix of n nodes and one grounded source on node 0, in the solver's layout: the
// last unknown is the source current, its row holds the source voltage.
Eigen::SparseMatrix<double> nodalMatrix(int n, unsigned seed)
{
  std::mt19937 random(seed);
  std::uniform_real_distribution<double> conductance(1e-6, 1e-3);
  std::uniform_int_distribution<int> node(0, n - 1);
  Eigen::MatrixXd dense = Eigen::MatrixXd::Zero(n + 1, n + 1);
  for (int k = 0; k < 3 * n; ++k) {
    int a = node(random), b = node(random);
    double g = conductance(random);
    dense(a, a) += g;
    if (a != b) {
      dense(b, b) += g;
      dense(a, b) -= g;
      dense(b, a) -= g;
    }
  }

  // add a transconductance, so that the matrix is not symmetric
  dense(1, 2) += 2e-4;
  dense(1, 3) -= 2e-4;
  for (int i = 0; i < n; ++i)
    dense(i, i) += 1e-12;
  dense(0, n) = 1.0;
  dense(n, 0) = 1.0;
  return dense.sparseView();
}

}  // namespace

TEST(StaticLu, SolvesNodalMatricesWithASource)
{
  for (unsigned seed : {1u, 2u, 3u}) {
    Eigen::SparseMatrix<double> matrix = nodalMatrix(30, seed);
    matrix.makeCompressed();
    StaticLu lu;
    lu.analyse(matrix, {{0, 30}});
    ASSERT_TRUE(lu.factorise(matrix.valuePtr()));
    Eigen::VectorXd b = Eigen::VectorXd::LinSpaced(31, -1.0, 2.0), x(31);
    lu.solve(b, x);
    Eigen::VectorXd reference = Eigen::MatrixXd(matrix).partialPivLu().solve(b);
    double error = (x - reference).norm() / reference.norm();
    std::cout << "seed " << seed << ": factor holds " << lu.factorNonZeros() << " entries, relative error " << error
              << std::endl;
    EXPECT_LT(error, 1e-9);
  }
}

TEST(StaticLu, RefactorisesNewValues)
{
  Eigen::SparseMatrix<double> matrix = nodalMatrix(12, 7);
  matrix.makeCompressed();
  StaticLu lu;
  lu.analyse(matrix, {{0, 12}});

  // scale the values and solve again on the same analysis
  for (double scale : {1.0, 3.0, 0.01}) {
    Eigen::SparseMatrix<double> scaled = matrix * scale;
    scaled.makeCompressed();
    ASSERT_TRUE(lu.factorise(scaled.valuePtr()));
    Eigen::VectorXd b = Eigen::VectorXd::Ones(13), x(13);
    lu.solve(b, x);
    EXPECT_LT((scaled * x - b).norm(), 1e-9 * b.norm()) << "scale " << scale;
  }
}

TEST(StaticLu, TinyPivotFailsInEitherPlace)
{
  // nearly singular 2 by 2 matrices, the odd entry in either row, so that the last pivot is tiny
  for (int odd : {0, 1}) {
    Eigen::MatrixXd dense = Eigen::MatrixXd::Ones(2, 2);
    dense(odd, 1 - odd) += 1e-15;
    Eigen::SparseMatrix<double> matrix = dense.sparseView();
    matrix.makeCompressed();
    StaticLu lu;
    lu.analyse(matrix, {});
    bool good = lu.factorise(matrix.valuePtr());
    std::cout << "odd entry in row " << odd << ": factorised " << good << std::endl;
    EXPECT_FALSE(good);
  }

  // a pivot just above the threshold passes
  Eigen::MatrixXd dense = Eigen::MatrixXd::Ones(2, 2);
  dense(1, 1) += 1e-12;
  Eigen::SparseMatrix<double> fine = dense.sparseView();
  fine.makeCompressed();
  StaticLu good;
  good.analyse(fine, {});
  EXPECT_TRUE(good.factorise(fine.valuePtr()));

  // a NaN entry fails as well
  Eigen::MatrixXd broken(2, 2);
  broken << 2.0, 1.0, 1.0, std::nan("");
  Eigen::SparseMatrix<double> matrix = broken.sparseView();
  matrix.makeCompressed();
  StaticLu lu;
  lu.analyse(matrix, {});
  EXPECT_FALSE(lu.factorise(matrix.valuePtr()));
}
