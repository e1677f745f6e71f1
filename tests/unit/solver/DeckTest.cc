// Deck reader tests

#include "AnalyticDevices.hh"
#include "common/Failure.hh"
#include "solver/Circuit.hh"
#include "solver/Deck.hh"

#include <gtest/gtest.h>

#include <cstdlib>
#include <fstream>
#include <sstream>
#include <string>

using namespace otpole;
using namespace otpole::testing;

namespace {

const std::string cases = OTPOLE_SOLVER_CASES;

// Expect a Failure whose message holds every given piece.
void expectFailure(const std::function<void()> &action, const std::vector<std::string> &pieces)
{
  try {
    action();
    ADD_FAILURE() << "no Failure thrown";
  } catch (const Failure &failure) {
    std::string message = failure.what();
    std::cout << "failed as expected: " << message << std::endl;
    for (const std::string &piece : pieces)
      EXPECT_NE(message.find(piece), std::string::npos) << "'" << piece << "' missing from: " << message;
  }
}

// The kit's model library under PDK_ROOT. The reader records it and never opens it.
std::string kitModelLibrary()
{
  const char *root = std::getenv("PDK_ROOT");
  if (!root || !*root)
    throw Failure("PDK_ROOT is not set, so the kit's model library has no path");
  return std::string(root) + "/sky130A/libs.tech/combined/sky130.lib.spice";
}

std::string caseText(const std::string &path)
{
  std::ifstream file(path);
  if (!file)
    throw Failure("test: cannot read " + path);
  std::ostringstream text;
  text << file.rdbuf();
  return text.str();
}

const MosfetCard &mosfetNamed(const Deck &deck, const std::string &name)
{
  for (const MosfetCard &card : deck.mosfets)
    if (card.name == name)
      return card;
  throw Failure("test: no transistor " + name);
}

}  // namespace

TEST(Deck, ReadsTheCellDeck)
{
  // fill the kit's model library into the case
  std::string path = cases + "/buffer_rise.spice";
  std::cout << "reading " << path << std::endl;
  std::string text = caseText(path);
  std::string models = kitModelLibrary();
  std::size_t placeholder = text.find("{models}");
  ASSERT_NE(placeholder, std::string::npos) << path << " has no {models}";
  text.replace(placeholder, std::string("{models}").size(), models);
  Deck deck = parseDeckText(text, path, cases);

  // check the recorded cards
  EXPECT_EQ(deck.title, "* buffer_cell A rise, slew 0.1 ns, load 5 fF");
  ASSERT_EQ(deck.libraries.size(), 1u);
  EXPECT_EQ(deck.libraries[0].path, models);
  EXPECT_EQ(deck.libraries[0].section, "tt");
  ASSERT_TRUE(deck.temperature.has_value());
  EXPECT_EQ(*deck.temperature, 25.0);
  EXPECT_EQ(deck.options.reltol, 1e-4);
  EXPECT_EQ(deck.options.abstol, 1e-12);
  EXPECT_EQ(deck.options.chgtol, 1e-16);
  EXPECT_EQ(deck.options.trtol, 7.0);
  EXPECT_EQ(deck.options.vntol, 1e-6);
  EXPECT_TRUE(deck.tran.present);
  EXPECT_EQ(deck.tran.step, 1e-12);
  EXPECT_EQ(deck.tran.stop, 3e-9);
  ASSERT_EQ(deck.measures.size(), 1u);
  EXPECT_EQ(deck.measures[0].rfind(".meas tran delay", 0), 0u);

  // check the sources
  ASSERT_EQ(deck.sources.size(), 5u);
  const VoltageSourceCard &edge = deck.sources[4];
  EXPECT_EQ(edge.name, "va");
  EXPECT_TRUE(edge.piecewise);
  EXPECT_EQ(edge.times, (std::vector<double>{0, 1e-10, 2.6667e-10}));
  EXPECT_EQ(edge.values, (std::vector<double>{0, 0, 1.8}));
  EXPECT_EQ(deck.sources[0].value, 1.8);
  EXPECT_FALSE(deck.sources[0].piecewise);

  // check the flattened cell
  ASSERT_EQ(deck.mosfets.size(), 4u);
  const MosfetCard &x1 = mosfetNamed(deck, "xcell.X1");
  EXPECT_EQ(x1.drain, "VPWR");
  EXPECT_EQ(x1.gate, "A");
  EXPECT_EQ(x1.source, "xcell.a_68_297#");
  EXPECT_EQ(x1.bulk, "VPB");
  EXPECT_EQ(x1.geometry.model, "sky130_fd_pr__pfet_01v8_hvt");
  EXPECT_EQ(x1.geometry.width, 1.0);
  EXPECT_EQ(x1.drainArea, 0.26);
  EXPECT_EQ(x1.sourcePerimeter, 2.52);
  const MosfetCard &x2 = mosfetNamed(deck, "xcell.X2");
  EXPECT_EQ(x2.gate, "xcell.a_68_297#.t1");
  EXPECT_EQ(x2.geometry.width, 0.65);
  EXPECT_EQ(x2.geometry.length, 0.15);
  EXPECT_EQ(x2.multiplier, 1.0);
  ASSERT_EQ(deck.resistors.size(), 1u);
  EXPECT_EQ(deck.resistors[0].name, "xcell.R0");
  EXPECT_EQ(deck.resistors[0].nodeB, "xcell.a_68_297#.t1");
  EXPECT_EQ(deck.resistors[0].resistance, 45.2);
  ASSERT_EQ(deck.capacitors.size(), 4u);
  EXPECT_EQ(deck.capacitors[0].name, "cload");
  EXPECT_EQ(deck.capacitors[0].nodeB, "0");
  EXPECT_DOUBLE_EQ(deck.capacitors[2].capacitance, 0.52e-15);
  EXPECT_EQ(deck.capacitors[2].nodeB, "VGND");

  // list the geometries for the tables stage
  std::vector<Geometry> geometries = deck.geometries();
  ASSERT_EQ(geometries.size(), 2u);
  EXPECT_EQ(geometries[0].key(), "sky130_fd_pr__nfet_01v8_w0.650_l0.150_nf1");
  EXPECT_EQ(geometries[1].key(), "sky130_fd_pr__pfet_01v8_hvt_w1.000_l0.150_nf1");
}

TEST(Deck, ContinuationCommentsAndCase)
{
  std::string text = "title\n"
                     "* comment\n"
                     "V1 Out 0\n"
                     "+ dc 1.2 ; the supply\n"
                     "R1 OUT n1 1k $ a resistor\n"
                     "C1 n1 GND 1p\n"
                     "vb b 0 PWL (0 0 1n 1)\n"
                     "X1 n1 b 0 0 SKY130_FD_PR__NFET_01V8 W=0.42 L=0.15 nf=2 m=2 mult=3\n"
                     ".OPTIONS RELTOL=1e-5 gmin=1e-15 acct\n"
                     ".TRAN 1p 2n 0 10p\n"
                     ".ic v(n1)=0.3\n"
                     ".END\n"
                     "R9 this line is after the end\n";
  Deck deck = parseDeckText(text);
  EXPECT_EQ(deck.title, "title");
  ASSERT_EQ(deck.sources.size(), 2u);
  EXPECT_EQ(deck.sources[0].value, 1.2);
  EXPECT_EQ(deck.sources[1].times, (std::vector<double>{0, 1e-9}));
  EXPECT_EQ(deck.capacitors[0].nodeB, "0");
  EXPECT_EQ(deck.options.reltol, 1e-5);
  EXPECT_EQ(deck.options.gmin, 1e-15);
  EXPECT_EQ(deck.tran.maxStep, 1e-11);
  ASSERT_EQ(deck.mosfets.size(), 1u);
  EXPECT_EQ(deck.mosfets[0].geometry.model, "sky130_fd_pr__nfet_01v8");
  EXPECT_EQ(deck.mosfets[0].geometry.fingers, 2);
  EXPECT_EQ(deck.mosfets[0].multiplier, 6.0);
  ASSERT_EQ(deck.initialConditions.size(), 1u);
  EXPECT_EQ(deck.initialConditions[0].voltage, 0.3);
  EXPECT_EQ(deck.resistors.size(), 1u);

  // compare node names without case and keep the first spelling
  AnalyticLibrary library;
  library.add<EkvMosfet>(geometry("sky130_fd_pr__nfet_01v8", 0.42, 0.15, 2), EkvParameters{});
  Circuit circuit = buildCircuit(deck, library);
  EXPECT_EQ(circuit.nodeCount(), 3);
  EXPECT_EQ(circuit.node("out"), circuit.node("OUT"));
  EXPECT_EQ(circuit.nodeNames[static_cast<std::size_t>(circuit.node("OUT"))], "OUT");
  EXPECT_EQ(circuit.node("gnd"), -1);
  EXPECT_EQ(circuit.mosfets[0].junction, nullptr);
  EXPECT_EQ(circuit.mosfets[0].multiplier, 6.0);
}

TEST(Deck, NestedSubcircuitsTakeHierarchicalNames)
{
  std::string text = "nesting\n"
                     ".subckt inner a b\n"
                     "R1 a mid 1k\n"
                     "R2 mid b 1k\n"
                     ".ends inner\n"
                     ".subckt outer p q\n"
                     "xi p q inner\n"
                     "C1 p 0 1f\n"
                     ".ends\n"
                     "v1 top 0 1\n"
                     "xo top 0 outer\n";
  Deck deck = parseDeckText(text);
  ASSERT_EQ(deck.resistors.size(), 2u);
  EXPECT_EQ(deck.resistors[0].name, "xo.xi.R1");
  EXPECT_EQ(deck.resistors[0].nodeA, "top");
  EXPECT_EQ(deck.resistors[0].nodeB, "xo.xi.mid");
  EXPECT_EQ(deck.resistors[1].nodeB, "0");
  EXPECT_EQ(deck.capacitors[0].name, "xo.C1");
}

TEST(Deck, UnknownElementFails)
{
  expectFailure([] { parseDeckText("t\nL1 a b 1n\n", "bad.spice"); }, {"bad.spice:2", "unsupported element L1"});
  expectFailure([] { parseDeckText("t\nM1 d g s b nmos\n", "bad.spice"); }, {"bad.spice:2", "M1"});
}

TEST(Deck, UnknownCardFails)
{
  expectFailure([] { parseDeckText("t\nR1 a 0 1k\n.model nch nmos\n", "bad.spice"); },
                {"bad.spice:3", "unsupported card .model"});
  expectFailure([] { parseDeckText("t\n.options method=gear\n", "bad.spice"); }, {"bad.spice:2", "method"});
  expectFailure([] { parseDeckText("t\n.options scale=1\n", "bad.spice"); }, {"unsupported option scale"});
  expectFailure([] { parseDeckText("t\n.tran 1p 3n uic\n", "bad.spice"); }, {"bad.spice:2", ".tran"});
}

TEST(Deck, MissingIncludeFails)
{
  expectFailure([] { parseDeck(cases + "/missing_include.spice"); },
                {"missing_include.spice:2", "no_such_netlist.spice"});
  expectFailure([] { parseDeck(cases + "/no_such_deck.spice"); }, {"no_such_deck.spice"});
}

TEST(Deck, IncludedNetlistCutBeforeEndsNamesTheNetlist)
{
  // include the cut netlist from a generated deck, as the flow does
  std::string netlist = cases + "/buffer_cell_cut.spice";
  std::string deck = "generated_rise.spice";
  std::string text = "* buffer_cell A rise\n.include " + netlist
      + "\nvvpwr VPWR 0 1.8\nxcell A VGND VNB VPB VPWR X buffer_cell\n.tran 1p 3n\n.end\n";
  std::cout << "reading " << deck << ", which includes " << netlist << std::endl;

  // expect the netlist and its .subckt line, never the deck
  try {
    parseDeckText(text, deck, cases);
    ADD_FAILURE() << "no Failure thrown";
  } catch (const Failure &failure) {
    std::string message = failure.what();
    std::cout << "failed as expected: " << message << std::endl;
    EXPECT_EQ(message.rfind(netlist + ":3: ", 0), 0u) << message;
    EXPECT_NE(message.find(".subckt buffer_cell has no .ends"), std::string::npos) << message;
    EXPECT_NE(message.find("end of the file"), std::string::npos) << message;
    EXPECT_EQ(message.find(deck), std::string::npos) << message;
  }

  // read the whole netlist in the same deck
  std::string whole = text;
  whole.replace(whole.find("buffer_cell_cut.spice"), std::string("buffer_cell_cut.spice").size(), "buffer_cell.spice");
  EXPECT_EQ(parseDeckText(whole, deck, cases).mosfets.size(), 4u);
}

TEST(Deck, UndefinedSubcircuitFails)
{
  expectFailure([] { parseDeckText("t\nv1 a 0 1\nx1 a 0 nokit_buffer\n", "bad.spice"); },
                {"bad.spice:3", "undefined subcircuit nokit_buffer"});
  expectFailure([] { parseDeckText("t\nx1 a b c d nokit__nfet_01v8 w=1 l=1\n", "bad.spice"); },
                {"undefined subcircuit nokit__nfet_01v8"});
}

TEST(Deck, GarbledCardsFail)
{
  expectFailure([] { parseDeckText("t\nva a 0 pwl(0 0 1n)\n", "bad.spice"); }, {"bad.spice:2", "va"});
  expectFailure([] { parseDeckText("t\nva a 0 pwl(0 0 1n 1 1n 0)\n", "bad.spice"); }, {"do not increase"});
  expectFailure([] { parseDeckText("t\nva a 0 pwl 0 0 1n 1\n", "bad.spice"); }, {"garbled pwl"});
  expectFailure([] { parseDeckText("t\nva a 0 dc 1 pwl(0 0 1n 1)\n", "bad.spice"); }, {"va"});
  expectFailure([] { parseDeckText("t\nR1 a 0 {rval}\n", "bad.spice"); }, {"bad.spice:2", "{rval}"});
  expectFailure([] { parseDeckText("t\nR1 a 0 0\n", "bad.spice"); }, {"not positive"});
  expectFailure([] { parseDeckText("t\n+ 1 2\n", "bad.spice"); }, {"bad.spice:2", "continuation"});
  expectFailure([] { parseDeckText("t\n.subckt c a b\nR1 a b 1\n", "bad.spice"); }, {"has no .ends"});
  expectFailure([] { parseDeckText("t\n.subckt c a b\nR1 a b 1\n.ends\nx1 n 0 0 c\n", "bad.spice"); },
                {"bad.spice:5", "gives 3 nodes"});
  expectFailure([] { parseDeckText("t\nx1 d g s sky130_fd_pr__nfet_01v8 w=1 l=1\n", "bad.spice"); },
                {"four nodes"});
  expectFailure([] { parseDeckText("t\nx1 d g s b sky130_fd_pr__nfet_01v8 w=1 l=1 sa=2\n", "bad.spice"); },
                {"unsupported parameter sa"});
  expectFailure([] { parseDeckText("t\nx1 d g s b sky130_fd_pr__nfet_01v8 l=1\n", "bad.spice"); },
                {"needs w and l"});
  expectFailure([] { parseDeckText("t\nx1 d g s b sky130_fd_pr__nfet_01v8 w=1 l=1 nf=1.5\n", "bad.spice"); },
                {"nf"});
  expectFailure([] { parseDeckText("t\nR1 a 0 1k\nr1 b 0 1k\n", "bad.spice"); }, {"used twice"});
  expectFailure([] { parseDeckText("t\n.ic v(a)\n", "bad.spice"); }, {".ic"});
  expectFailure([] { parseDeckText("t\n.control\nrun\n", "bad.spice"); }, {".control has no .endc"});
}

TEST(Deck, MosfetWithNoTableFails)
{
  Deck deck = parseDeckText("t\nv1 a 0 1\nx7 a a 0 0 sky130_fd_pr__nfet_01v8 w=420000u l=150000u\n", "bad.spice");
  AnalyticLibrary library;
  addInverterDevices(library);
  expectFailure([&] { buildCircuit(deck, library); },
                {"bad.spice:3", "sky130_fd_pr__nfet_01v8_w0.420_l0.150_nf1", "x7"});

  // fail on a missing junction only when the netlist gives junction sizes
  AnalyticLibrary bare;
  bare.add<EkvMosfet>(geometry("sky130_fd_pr__nfet_01v8", 0.42, 0.15), EkvParameters{});
  EXPECT_NO_THROW(buildCircuit(deck, bare));
  Deck sized = parseDeckText("t\nv1 a 0 1\nx7 a a 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1\n", "bad.spice");
  expectFailure([&] { buildCircuit(sized, bare); }, {"junction", "sky130_fd_pr__nfet_01v8", "x7"});
}

TEST(Deck, NestingJustPastTheLimitFails)
{
  // build a chain of subcircuits, each holding the next
  auto chain = [](int levels) {
    std::string text = "chain\n.subckt level0 a\nR1 a 0 1k\n.ends\n";
    for (int i = 1; i < levels; ++i)
      text += ".subckt level" + std::to_string(i) + " a\nx1 a level" + std::to_string(i - 1) + "\n.ends\n";
    text += "v1 n 0 1\nxtop n level" + std::to_string(levels - 1) + "\n";
    return text;
  };
  Deck deck = parseDeckText(chain(16));
  ASSERT_EQ(deck.resistors.size(), 1u);
  EXPECT_EQ(deck.resistors[0].name.substr(0, 8), "xtop.x1.");
  expectFailure([&] { parseDeckText(chain(17)); }, {"nest deeper than 16"});
  expectFailure([] { parseDeck(cases + "/include_loop.spice"); }, {"include_loop.spice", "deeper than 16"});
}

TEST(Deck, GeometriesAreSortedInEitherOrder)
{
  std::string small = "xa d g s b sky130_fd_pr__nfet_01v8 w=0.42 l=0.15\n";
  std::string large = "xb d g s b sky130_fd_pr__nfet_01v8 w=0.65 l=0.15\n";
  std::string again = "xc d g s b sky130_fd_pr__nfet_01v8 w=0.42 l=0.15\n";
  std::vector<Geometry> forward = parseDeckText("t\n" + small + large + again).geometries();
  std::vector<Geometry> backward = parseDeckText("t\n" + large + small).geometries();
  ASSERT_EQ(forward.size(), 2u);
  EXPECT_EQ(forward, backward);
  EXPECT_EQ(forward[0].width, 0.42);
  EXPECT_EQ(forward[1].width, 0.65);
}
