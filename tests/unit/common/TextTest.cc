// Text helper tests

#include "common/Failure.hh"
#include "common/Text.hh"

#include <gtest/gtest.h>

using namespace otpole;

TEST(Text, LowerCaseAndTrim)
{
  EXPECT_EQ(lowerCase("XCELL.A_68_297#"), "xcell.a_68_297#");
  EXPECT_EQ(trimmed(" \t.meas tran delay\r"), ".meas tran delay");
  EXPECT_EQ(trimmed(" \t\r"), "");
  EXPECT_EQ(trimmed(""), "");
}

TEST(Text, OptionValueTakesTheNextWord)
{
  // take a value, then fail on an option at the end of the line
  char program[] = "otpole", corner[] = "--corner", name[] = "tt_025C_1v80", cell[] = "--cell";
  char *argv[] = {program, corner, name, cell};
  int index = 1;
  EXPECT_EQ(optionValue(4, argv, index, "otpole chain"), "tt_025C_1v80");
  EXPECT_EQ(index, 2);
  index = 3;
  EXPECT_THROW(optionValue(4, argv, index, "otpole chain"), Failure);
  EXPECT_EQ(index, 3);
}
