// Leakage groups of the written library

#include "common/Failure.hh"
#include "flow/Characterise.hh"

#include <gtest/gtest.h>

#include <cmath>
#include <cstdio>

using namespace otpole;

TEST(Leakage, OneTotalPerState)
{
  std::printf("summing two rails in each of two states\n");
  LeakageResult result;
  result.power["!A"] = {{"VPB", 2.7e-12}, {"VPWR", 0.2e-12}};
  result.power["A"] = {{"VPWR", 0.4e-12}, {"VPB", 8.1e-12}};
  std::vector<LeakageModel> models = leakageModels(result);
  ASSERT_EQ(models.size(), 2u);
  EXPECT_EQ(models[0].when, "!A");
  EXPECT_NEAR(models[0].power, 2.9e-12, 1e-24);
  EXPECT_TRUE(models[0].relatedPgPin.empty());
  EXPECT_EQ(models[1].when, "A");
  EXPECT_NEAR(models[1].power, 8.5e-12, 1e-24);
  EXPECT_TRUE(models[1].relatedPgPin.empty());
}

TEST(Leakage, MissingOrGarbledFiguresFail)
{
  std::printf("refusing no state, a state with no rail and a figure that is not finite\n");
  LeakageResult empty;
  EXPECT_THROW(leakageModels(empty), Failure);
  LeakageResult noRail;
  noRail.power["A"] = {};
  EXPECT_THROW(leakageModels(noRail), Failure);
  LeakageResult garbled;
  garbled.power["A"] = {{"VPWR", NAN}, {"VPB", 1e-12}};
  EXPECT_THROW(leakageModels(garbled), Failure);
}
