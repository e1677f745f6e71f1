// SPICE number tests

#include "common/Failure.hh"
#include "solver/SpiceNumber.hh"

#include <gtest/gtest.h>

using namespace otpole;

TEST(SpiceNumber, PlainAndExponent)
{
  EXPECT_DOUBLE_EQ(parseSpiceNumber("1.8"), 1.8);
  EXPECT_DOUBLE_EQ(parseSpiceNumber("-0.4"), -0.4);
  EXPECT_DOUBLE_EQ(parseSpiceNumber(".5"), 0.5);
  EXPECT_DOUBLE_EQ(parseSpiceNumber("1."), 1.0);
  EXPECT_DOUBLE_EQ(parseSpiceNumber("2.6667e-10"), 2.6667e-10);
  EXPECT_DOUBLE_EQ(parseSpiceNumber("1E3"), 1000.0);
  EXPECT_DOUBLE_EQ(parseSpiceNumber("+7"), 7.0);
}

TEST(SpiceNumber, KitGeometryForms)
{
  // read the forms of the kit netlist exactly
  EXPECT_EQ(parseSpiceNumber("420000u"), 0.42);
  EXPECT_EQ(parseSpiceNumber("150000u"), 0.15);
  EXPECT_EQ(parseSpiceNumber("650000u"), 0.65);
  EXPECT_EQ(parseSpiceNumber("1e+06u"), 1.0);
}

TEST(SpiceNumber, Suffixes)
{
  EXPECT_DOUBLE_EQ(parseSpiceNumber("5f"), 5e-15);
  EXPECT_DOUBLE_EQ(parseSpiceNumber("3p"), 3e-12);
  EXPECT_DOUBLE_EQ(parseSpiceNumber("2n"), 2e-9);
  EXPECT_DOUBLE_EQ(parseSpiceNumber("4u"), 4e-6);
  EXPECT_DOUBLE_EQ(parseSpiceNumber("6m"), 6e-3);
  EXPECT_DOUBLE_EQ(parseSpiceNumber("2.5k"), 2500.0);
  EXPECT_DOUBLE_EQ(parseSpiceNumber("10meg"), 1e7);
  EXPECT_DOUBLE_EQ(parseSpiceNumber("10MEG"), 1e7);
  EXPECT_DOUBLE_EQ(parseSpiceNumber("1g"), 1e9);
  EXPECT_DOUBLE_EQ(parseSpiceNumber("2t"), 2e12);
  EXPECT_DOUBLE_EQ(parseSpiceNumber("1mil"), 25.4e-6);
}

TEST(SpiceNumber, UnitLettersIgnored)
{
  EXPECT_DOUBLE_EQ(parseSpiceNumber("5fF"), 5e-15);
  EXPECT_DOUBLE_EQ(parseSpiceNumber("1.8V"), 1.8);
  EXPECT_DOUBLE_EQ(parseSpiceNumber("1ms"), 1e-3);
  EXPECT_DOUBLE_EQ(parseSpiceNumber("2MEGohm"), 2e6);
  EXPECT_DOUBLE_EQ(parseSpiceNumber("0.52fF"), 0.52e-15);
}

TEST(SpiceNumber, GarbledTextFails)
{
  for (const char *text : {"", "abc", "1e", "1e+", "1.2.3", "5f3", "{w}", "--1", "+", ".", "e5", "1,5", "'1'"}) {
    std::cout << "reading '" << text << "'" << std::endl;
    EXPECT_FALSE(readSpiceNumber(text).has_value()) << text;
    EXPECT_THROW(parseSpiceNumber(text), Failure) << text;
  }
}
