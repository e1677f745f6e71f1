// Library entries of a corner

#pragma once

#include "arcs/CellDescription.hh"
#include "arcs/Corner.hh"
#include "common/Stamp.hh"
#include "flow/CellSetup.hh"
#include "liberty/LibertyWriter.hh"

#include <map>
#include <ostream>
#include <string>
#include <vector>

namespace otpole {

// A corner's library is written from one entry a cell, kept under build/lib/CORNER/cells beside
// a stamp of the entry's inputs. A cell that is run replaces its entry, and the others are kept
// while their inputs are unchanged.
std::string entryFolder(const FlowPaths &paths, const std::string &corner);
std::string entryPath(const FlowPaths &paths, const std::string &corner, const std::string &cell);
std::string entryStampPath(const FlowPaths &paths, const std::string &corner, const std::string &cell);

// The inputs of a cell's entry: its description, its extracted netlist, the device tables of its
// geometries with the inputs of their stamp (the model files of the corner's process, which the
// leakage runs read too, ngspice's version and the table decks), the corner file with every rail,
// the kit's Liberty and LEF, the deck templates and this program. The tables do not depend on the
// supply, so the corner file is what makes a moved rail run the cell again. Throws Failure when an
// input cannot be read or a table of the cell is not covered by a current table stamp.
std::vector<StampItem> entryInputs(const FlowPaths &paths, const Corner &corner, const CellDescription &cell);

// Keep a cell's entry and its stamp over the inputs it was made from.
void keepEntry(const FlowPaths &paths, const std::string &corner, const LibertyEntry &entry,
               const std::vector<StampItem> &inputs);

// Remove a cell's entry and stamp. True when there was one.
bool dropEntry(const FlowPaths &paths, const std::string &corner, const std::string &cell);

// The cells that have a stamp at the corner, sorted by name.
std::vector<std::string> entryCells(const FlowPaths &paths, const std::string &corner);

// What a library holds after it is written: cells by how they got there.
struct LibraryContents
{
  std::vector<std::string> cells;
  std::vector<std::string> dropped;
  std::string path;  // empty when no cell was left and no library is written
};

// Write the corner's library from every entry whose stamp is current. An entry of a cell not in
// `current` is judged again here, and one whose inputs changed, that cannot be read, or that
// `refused` names with a reason, is dropped with a message, never kept stale. With no entry left
// the old library file is removed. header gives the library's header and rails, and its cells are
// ignored.
LibraryContents writeCornerLibrary(const FlowPaths &paths, const Corner &corner, const LibraryModel &header,
                                   const std::vector<std::string> &current,
                                   const std::map<std::string, std::string> &refused, std::ostream &log);

}  // namespace otpole
