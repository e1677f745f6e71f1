// Boolean function tests

#include "arcs/BooleanFunction.hh"
#include "common/Failure.hh"

#include "TestFiles.hh"

#include <gtest/gtest.h>

using namespace otpole;
using otpole::testing::failureOf;

namespace {

// Compare a parsed expression with a reference over every vector of A, B and C
void expectTable(const std::string &expression, const std::function<bool(bool, bool, bool)> &reference)
{
  std::cout << "  comparing " << expression << "\n";
  BooleanFunction function = parseFunction(expression);
  for (int code = 0; code < 8; ++code) {
    bool a = code & 4, b = code & 2, c = code & 1;
    EXPECT_EQ(function.evaluate(std::map<std::string, bool>{{"A", a}, {"B", b}, {"C", c}}), reference(a, b, c))
        << expression << " at A=" << a << " B=" << b << " C=" << c;
  }
}

}  // namespace

TEST(BooleanFunction, AndBindsTighterThanOr)
{
  expectTable("A | B & C", [](bool a, bool b, bool c) { return a || (b && c); });
  expectTable("A + B * C", [](bool a, bool b, bool c) { return a || (b && c); });
  expectTable("B & C | A", [](bool a, bool b, bool c) { return a || (b && c); });

  // check the vector that tells the two groupings apart
  BooleanFunction function = parseFunction("A | B & C");
  EXPECT_TRUE(function.evaluate(std::map<std::string, bool>{{"A", true}, {"B", false}, {"C", false}}));
}

TEST(BooleanFunction, ParenthesesOverridePrecedence)
{
  expectTable("(A | B) & C", [](bool a, bool b, bool c) { return (a || b) && c; });
  expectTable("((A)) | ((B) & (C))", [](bool a, bool b, bool c) { return a || (b && c); });
  BooleanFunction function = parseFunction("(A | B) & C");
  EXPECT_FALSE(function.evaluate(std::map<std::string, bool>{{"A", true}, {"B", false}, {"C", false}}));
}

TEST(BooleanFunction, PrefixAndPostfixNot)
{
  expectTable("!A", [](bool a, bool, bool) { return !a; });
  expectTable("A'", [](bool a, bool, bool) { return !a; });
  expectTable("A''", [](bool a, bool, bool) { return a; });
  expectTable("!A'", [](bool a, bool, bool) { return a; });
  expectTable("!(A & B)", [](bool a, bool b, bool) { return !(a && b); });
  expectTable("(A & B)'", [](bool a, bool b, bool) { return !(a && b); });
  expectTable("!A & B", [](bool a, bool b, bool) { return !a && b; });
  expectTable("A & B'", [](bool a, bool b, bool) { return a && !b; });
}

TEST(BooleanFunction, ExclusiveOrBindsTighterThanAnd)
{
  expectTable("A ^ B", [](bool a, bool b, bool) { return a != b; });
  expectTable("A & B ^ C", [](bool a, bool b, bool c) { return a && (b != c); });
  expectTable("A ^ B & C", [](bool a, bool b, bool c) { return (a != b) && c; });
  expectTable("A | B ^ C", [](bool a, bool b, bool c) { return a || (b != c); });
  expectTable("(A & B) ^ C", [](bool a, bool b, bool c) { return (a && b) != c; });
}

TEST(BooleanFunction, JuxtapositionIsAnd)
{
  expectTable("A B", [](bool a, bool b, bool) { return a && b; });
  expectTable("A !B | C", [](bool a, bool b, bool c) { return (a && !b) || c; });
  expectTable("A (B | C)", [](bool a, bool b, bool c) { return a && (b || c); });
}

TEST(BooleanFunction, Constants)
{
  expectTable("1", [](bool, bool, bool) { return true; });
  expectTable("0", [](bool, bool, bool) { return false; });
  expectTable("A & 1", [](bool a, bool, bool) { return a; });
  expectTable("A | 0", [](bool a, bool, bool) { return a; });
  expectTable("!0 & A", [](bool a, bool, bool) { return a; });
}

TEST(BooleanFunction, KitStyleFunctions)
{
  expectTable("(A) | (B)", [](bool a, bool b, bool) { return a || b; });
  expectTable("(A&!B)", [](bool a, bool b, bool) { return a && !b; });
  EXPECT_EQ(parseFunction("A_1 & SLEEP_B").variables(), (std::set<std::string>{"A_1", "SLEEP_B"}));
}

TEST(BooleanFunction, GarbledExpressionsFail)
{
  for (const char *expression : {"", "   ", "A &", "& A", "(A", "A)", "A && B", "A | | B", "A $ B", "'A", "2",
                                 "A & 10", "!", "()", "A ^", "(A | B))", "A ! "}) {
    std::cout << "  parsing \"" << expression << "\"\n";
    EXPECT_THROW(parseFunction(expression), Failure) << "\"" << expression << "\"";
  }
}

TEST(BooleanFunction, GarbledMessageGivesThePosition)
{
  std::string message = failureOf([] { parseFunction("A & (B | )"); });
  EXPECT_NE(message.find("character 10"), std::string::npos);
}

TEST(BooleanFunction, MissingValueFails)
{
  BooleanFunction function = parseFunction("A & SLEEP");
  std::string message = failureOf([&] { function.evaluate(std::map<std::string, bool>{{"A", true}}); });
  EXPECT_NE(message.find("SLEEP"), std::string::npos);
  EXPECT_THROW(BooleanFunction().evaluate(std::map<std::string, bool>{}), Failure);
}

TEST(BooleanFunction, CofactorFixesOneVariable)
{
  BooleanFunction function = parseFunction("A & !SLEEP");
  BooleanFunction released = function.cofactor("SLEEP", false);
  EXPECT_EQ(released.variables(), (std::set<std::string>{"A"}));
  EXPECT_TRUE(released.evaluate(std::map<std::string, bool>{{"A", true}}));
  EXPECT_FALSE(function.cofactor("SLEEP", true).evaluate(std::map<std::string, bool>{{"A", true}}));
}

TEST(BooleanFunction, BooleanDifference)
{
  // check the difference of each isolation function against its other pin
  auto differenceAt = [](const std::string &expression, const std::string &pin, const std::string &other, bool value) {
    return booleanDifference(parseFunction(expression), pin).evaluate(std::map<std::string, bool>{{other, value}});
  };
  EXPECT_TRUE(differenceAt("A & !SLEEP", "A", "SLEEP", false));
  EXPECT_FALSE(differenceAt("A & !SLEEP", "A", "SLEEP", true));
  EXPECT_FALSE(differenceAt("A & !SLEEP", "SLEEP", "A", false));
  EXPECT_TRUE(differenceAt("A & !SLEEP", "SLEEP", "A", true));
  EXPECT_TRUE(differenceAt("A | SLEEP", "SLEEP", "A", false));
  EXPECT_FALSE(differenceAt("A | SLEEP", "SLEEP", "A", true));
  EXPECT_TRUE(differenceAt("A & SLEEP_B", "SLEEP_B", "A", true));
  EXPECT_FALSE(differenceAt("A & SLEEP_B", "SLEEP_B", "A", false));

  // check that an exclusive or always depends on each input
  EXPECT_TRUE(differenceAt("A ^ B", "A", "B", false));
  EXPECT_TRUE(differenceAt("A ^ B", "A", "B", true));

  // check that a pin outside the function gives no dependence
  EXPECT_FALSE(booleanDifference(parseFunction("A"), "B").evaluate(std::map<std::string, bool>{{"A", true}}));
}

TEST(BooleanFunction, TextIsParenthesised)
{
  EXPECT_EQ(parseFunction("A | B & C").text(), "(A|(B&C))");
  EXPECT_EQ(parseFunction("A' ^ 1").text(), "(!A^1)");
}
