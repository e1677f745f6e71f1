// Solver on a deck

#include "flow/Commands.hh"

#include "arcs/Corner.hh"
#include "common/Failure.hh"
#include "common/Text.hh"
#include "flow/CellSetup.hh"
#include "solver/Deck.hh"
#include "solver/Transient.hh"
#include "tables/DeviceTables.hh"

#include <ctime>
#include <iostream>
#include <string>
#include <vector>

namespace otpole {

int simulateMain(int argc, char **argv)
{
  const char *usage = "otpole simulate DECK --corner NAME [--node NODE]...";
  if (answersHelp(argc, argv, usage))
    return 0;
  try {
    std::string deckPath, cornerName;
    std::vector<std::string> nodes;
    for (int k = 1; k < argc; ++k) {
      std::string word = argv[k];
      if ((word == "--corner" || word == "--node") && k + 1 < argc)
        (word == "--corner" ? cornerName : (nodes.emplace_back(), nodes.back())) = argv[++k];
      else if (deckPath.empty() && word.rfind("--", 0) != 0)
        deckPath = word;
      else
        throw Failure("unknown option " + word + "; usage: " + usage);
    }
    if (deckPath.empty() || cornerName.empty())
      throw Failure(std::string("usage: ") + usage);

    // load the tables of the corner
    FlowPaths paths;
    Corner corner = loadCorner(paths.cornerFile(cornerName));
    TableSet tables(paths.tableFolder(tableIdentity(corner)), tableIdentity(corner));

    // run the deck
    Deck deck = parseDeck(deckPath);
    Circuit circuit = buildCircuit(deck, tables);
    std::clock_t before = std::clock();
    TransientResult result = runTransient(circuit);
    double seconds = double(std::clock() - before) / CLOCKS_PER_SEC;

    // print the statistics and the nodes asked for
    const TransientStatistics &statistics = result.statistics;
    std::cout << "simulate: " << statistics.acceptedSteps << " steps, " << statistics.rejectedSteps << " rejected, "
              << statistics.failedSolves << " failed solves, " << statistics.newtonIterations << " Newton iterations, "
              << seconds << " s CPU\n";
    for (const auto &node : nodes) {
      Waveform waveform = result.voltage(node);
      std::cout << "simulate: " << node << " from " << waveform.value().front() << " V to " << waveform.value().back()
                << " V, between " << waveform.minimum(waveform.start(), waveform.stop()) << " and "
                << waveform.maximum(waveform.start(), waveform.stop()) << " V\n";
    }
    return 0;
  } catch (const Failure &failure) {
    std::cerr << "simulate: " << failure.what() << "\n";
    return 1;
  } catch (const std::exception &error) {
    std::cerr << "simulate: " << error.what() << "\n";
    return 1;
  }
}

}  // namespace otpole
