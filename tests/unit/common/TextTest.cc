// Text helper tests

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
