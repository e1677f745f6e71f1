// Text helper tests

#include "common/Failure.hh"
#include "common/Text.hh"

#include <gtest/gtest.h>

#include <iostream>
#include <string>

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

namespace {

// Expect a Failure whose message names the option and the text.
template <typename Read>
void expectRefused(Read read, const std::string &text, const std::string &option)
{
  try {
    read(text);
    ADD_FAILURE() << option << " took '" << text << "'";
  } catch (const Failure &failure) {
    std::string message = failure.what();
    std::cout << "refused as expected: " << message << std::endl;
    EXPECT_NE(message.find(option), std::string::npos) << message;
    EXPECT_NE(message.find(text), std::string::npos) << message;
  }
}

}  // namespace

TEST(Text, WholeNumberOptionTakesAWholeNumber)
{
  auto workers = [](const std::string &text) { return wholeNumberOption(text, "--workers", 1); };

  // take a good value and the least allowed
  EXPECT_EQ(workers("8"), 8);
  EXPECT_EQ(workers("1"), 1);

  // refuse one below the least, garbage, trailing characters and nothing
  expectRefused(workers, "0", "--workers");
  expectRefused(workers, "abc", "--workers");
  expectRefused(workers, "2x", "--workers");
  expectRefused(workers, "1.5", "--workers");
  expectRefused(workers, " 2", "--workers");
  expectRefused(workers, "99999999999", "--workers");
  EXPECT_THROW(workers(""), Failure);
}

TEST(Text, RealNumberOptionTakesAFiniteNumber)
{
  auto temperature = [](const std::string &text) { return realNumberOption(text, "--temp"); };

  // take plain, signed and exponent forms
  EXPECT_EQ(temperature("25"), 25.0);
  EXPECT_EQ(temperature("-40"), -40.0);
  EXPECT_EQ(temperature("1.5e-3"), 1.5e-3);
  EXPECT_EQ(temperature(".5"), 0.5);

  // refuse garbage, trailing characters, numbers that are not finite and nothing
  expectRefused(temperature, "abc", "--temp");
  expectRefused(temperature, "2x", "--temp");
  expectRefused(temperature, "0.1ns", "--temp");
  expectRefused(temperature, "1e999", "--temp");
  expectRefused(temperature, "inf", "--temp");
  expectRefused(temperature, "nan", "--temp");
  expectRefused(temperature, "0x10", "--temp");
  expectRefused(temperature, "-", "--temp");
  expectRefused(temperature, "1e", "--temp");
  EXPECT_THROW(temperature(""), Failure);
}

TEST(Text, PositiveNumberOptionRefusesZero)
{
  auto slew = [](const std::string &text) { return positiveNumberOption(text, "--slew"); };

  // take a good value and one just above zero
  EXPECT_EQ(slew("0.1225"), 0.1225);
  EXPECT_EQ(slew("1e-6"), 1e-6);

  // refuse zero, a value below it, garbage and nothing
  expectRefused(slew, "0", "--slew");
  expectRefused(slew, "-0.1", "--slew");
  expectRefused(slew, "fast", "--slew");
  expectRefused(slew, "0.1.2", "--slew");
  EXPECT_THROW(slew(""), Failure);
}
