// Deck template filling tests

#include "common/Failure.hh"
#include "measure/DeckTemplate.hh"

#include <gtest/gtest.h>

#include <iostream>
#include <limits>
#include <set>

using namespace otpole;

namespace {

const std::string deck = "* {cell} probe\nvvpwr VPWR 0 {vpwr}\ncload X 0 {load}\n.tran 1p {t_stop}\n.end\n";

std::string templatePath(const std::string &name)
{
  return std::string(OTPOLE_SOURCE_DIR) + "/decks/" + name;
}

}  // namespace

TEST(DeckTemplate, FillsEveryPlaceholder)
{
  std::string filled = fillTemplate(deck, {{"cell", "inv"}, {"vpwr", "1.8"}, {"load", "5e-15"}, {"t_stop", "2e-09"}});
  EXPECT_EQ(filled, "* inv probe\nvvpwr VPWR 0 1.8\ncload X 0 5e-15\n.tran 1p 2e-09\n.end\n");
}

TEST(DeckTemplate, MissingPlaceholderFails)
{
  try {
    fillTemplate(deck, {{"cell", "inv"}, {"vpwr", "1.8"}, {"t_stop", "2e-09"}});
    FAIL() << "a missing value was accepted";
  } catch (const Failure &failure) {
    EXPECT_NE(std::string(failure.what()).find("load"), std::string::npos) << failure.what();
  }
}

TEST(DeckTemplate, UnusedValueFails)
{
  try {
    fillTemplate(deck, {{"cell", "inv"}, {"vpwr", "1.8"}, {"load", "5e-15"}, {"t_stop", "2e-09"}, {"vlow", "1.2"}});
    FAIL() << "an unused value was accepted";
  } catch (const Failure &failure) {
    EXPECT_NE(std::string(failure.what()).find("vlow"), std::string::npos) << failure.what();
  }
}

TEST(DeckTemplate, GarbledTemplateOrValueFails)
{
  EXPECT_THROW(fillTemplate("vvpwr VPWR 0 {vpwr\n", {{"vpwr", "1.8"}}), Failure);
  EXPECT_THROW(fillTemplate("vvpwr VPWR 0 {Vpwr}\n", {{"Vpwr", "1.8"}}), Failure);
  EXPECT_THROW(fillTemplate("vvpwr VPWR 0 { vpwr}\n", {{"vpwr", "1.8"}}), Failure);
  EXPECT_THROW(fillTemplate("vvpwr VPWR 0 vpwr}\n", {{"vpwr", "1.8"}}), Failure);
  EXPECT_THROW(fillTemplate("vvpwr VPWR 0 {vpwr}\n", {{"vpwr", ""}}), Failure);
  EXPECT_THROW(fillTemplate("vvpwr VPWR 0 {vpwr}\n", {{"vpwr", "1.8\nvbad X 0 0"}}), Failure);
}

TEST(DeckTemplate, ValueIsNotReadAsTemplate)
{
  EXPECT_EQ(fillTemplate("a {first} b\n", {{"first", "{second}"}}), "a {second} b\n");
}

TEST(DeckTemplate, NumbersAreWrittenPlain)
{
  EXPECT_EQ(deckNumber(1.8), "1.8");
  EXPECT_EQ(deckNumber(5e-15), "5e-15");
  EXPECT_EQ(deckNumber(-40.0), "-40");
  EXPECT_EQ(deckNumber(0.1e-9 / 0.6 + 1e-10), "2.66666667e-10");
  EXPECT_THROW(deckNumber(std::numeric_limits<double>::quiet_NaN()), Failure);
}

TEST(DeckTemplate, MissingFileFails)
{
  EXPECT_THROW(readTemplate(templatePath("no_such_deck.sp")), Failure);
}

TEST(DeckTemplate, TemplatesHaveTheirPlaceholders)
{
  // list the contract of each template
  std::set<std::string> common{"cell", "models", "process", "netlist", "temp", "vpwr", "ports"};
  std::set<std::string> arc = common;
  arc.insert({"in_pin", "side_pin", "side_level", "in_pwl", "load", "t_step", "t_stop", "t_start", "in_mid", "in_edge",
              "out_mid", "out_edge", "out_slew_trig", "out_slew_targ"});
  std::set<std::string> leakage = common;
  leakage.insert({"data_pin", "enable_pin"});
  std::set<std::string> function = leakage;
  function.insert({"data_level", "enable_level"});

  // compare each template's names
  std::cout << "checking decks/isolation_arc.sp, isolation_leakage.sp, isolation_function.sp" << std::endl;
  EXPECT_EQ(placeholderNames(readTemplate(templatePath("isolation_arc.sp"))), arc);
  EXPECT_EQ(placeholderNames(readTemplate(templatePath("isolation_leakage.sp"))), leakage);
  EXPECT_EQ(placeholderNames(readTemplate(templatePath("isolation_function.sp"))), function);
}
