// Coupled bus pieces of the ring and stage decks
#pragma once
#include <map>
#include <string>
#include <vector>

#include "kit/kit.h"
#include "ring/ring.h"
#include "wire/ladder.h"

namespace islet::ring {

// One instance line in the cell's port order. Supplies go to vdd and vss and
// an output without a node to open_NAME_PIN. Throws Error, prefixed with the
// command, for an input without a node.
std::string instance(const std::string& name, const kit::CellRecord& cell,
                     const std::map<std::string, std::string>& nodes, const std::string& command);

bool has_aggressors(Case c);

// Aggressor driver input: a copy of the victim driver's input, its
// complement, or the level that holds the aggressor low
std::string aggressor_source(Case c, const std::string& node, const std::string& victim_input, double vdd,
                             double quiet_level);

// Wire of a case. Each aggressor is a line of an equal bus switching in the
// same mode, so its outer side carries the grounded Miller equivalent of an
// outer neighbour: none in phase, 2 Cc against, Cc held quiet.
wire::LadderMode ladder_mode(Case c, double k);

// signoff's model header with its model card replaced by the kit stage's copy
// of the same file: the OSDI model warns on four parameters of the raw card,
// and the engine fails a point on any warning
std::string header_text(const std::string& path, const kit::CornerRecord& corner);

// Model and netlist lines of a deck, and the files they read
struct Includes {
  std::string text;
  std::vector<std::string> files;
};

// The kit's model card and cell netlists, or the files signoff hands over.
// Throws Error, prefixed with the command, for a netlist without one of the cells.
Includes deck_includes(const kit::CornerRecord& corner, const std::vector<const kit::CellRecord*>& cells,
                       const Sources& sources, const std::string& command);

}  // namespace islet::ring
