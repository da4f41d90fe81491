// Cell netlist import
#include <algorithm>
#include <cctype>
#include <cmath>
#include <cstdlib>
#include <map>
#include <set>
#include <sstream>
#include <string>
#include <vector>

#include "common/error.h"
#include "common/spice.h"
#include "kit/kit.h"

namespace islet::kit {

namespace {

struct Block {
  std::string name;
  size_t begin = 0;  // .subckt line
  size_t end = 0;    // .ends line
};

std::string lower(std::string text) {
  std::transform(text.begin(), text.end(), text.begin(), [](unsigned char c) { return std::tolower(c); });
  return text;
}

bool is_blank(char c) { return c == ' ' || c == '\t' || c == '\r'; }

std::vector<std::string> split_words(const std::string& text) {
  std::vector<std::string> words;
  std::istringstream stream(text);
  std::string word;
  while (stream >> word) words.push_back(word);
  return words;
}

std::vector<std::string> split_lines(const std::string& text) {
  std::vector<std::string> lines;
  size_t pos = 0;
  while (pos <= text.size()) {
    size_t newline = text.find('\n', pos);
    if (newline == std::string::npos) {
      if (pos < text.size()) lines.push_back(text.substr(pos));
      break;
    }
    lines.push_back(text.substr(pos, newline - pos));
    pos = newline + 1;
  }
  for (auto& line : lines)
    if (!line.empty() && line.back() == '\r') line.pop_back();
  return lines;
}

// Return the first word of a line in lower case
std::string directive(const std::string& line) {
  size_t start = 0;
  while (start < line.size() && is_blank(line[start])) ++start;
  size_t end = start;
  while (end < line.size() && !is_blank(line[end])) ++end;
  return lower(line.substr(start, end - start));
}

// Cut the extractor's $ annotations; ngspice would read them as inline comments anyway
std::string strip_annotations(const std::string& line) {
  size_t cut = std::string::npos;
  for (size_t i = 0; i < line.size(); ++i) {
    if (line[i] != '$') continue;
    if (i == 0 || is_blank(line[i - 1]) || (i == 1 && line[0] == '+')) {
      cut = i;
      break;
    }
  }
  std::string kept = cut == std::string::npos ? line : line.substr(0, cut);
  while (!kept.empty() && is_blank(kept.back())) kept.pop_back();
  return kept;
}

// Drop W= from a device statement; BSIM-CMG takes the width from nfin
std::string drop_width(const std::string& line) {
  std::vector<std::string> words = split_words(line);
  std::string kept;
  for (size_t i = 0; i < words.size(); ++i) {
    std::string word = lower(words[i]);
    if (word.rfind("w=", 0) == 0) continue;
    if (word == "w" && i + 1 < words.size() && words[i + 1][0] == '=') {
      i += words[i + 1] == "=" ? 2 : 1;
      continue;
    }
    if (!kept.empty()) kept.push_back(' ');
    kept += words[i];
  }
  return kept;
}

// A resistor "Rname n1 n2 value" below the floor, written as a 0 V source
// joining its nodes. The extractor joins terminals of one net with 10 uOhm; a
// conductance that large leaves one ulp of node voltage worth more than
// abstol in the supply branch currents, so Newton never settles on them.
bool short_of(const std::string& line, std::string& out) {
  std::vector<std::string> words = split_words(line);
  if (words.size() != 4 || std::tolower(static_cast<unsigned char>(words[0][0])) != 'r') return false;
  double value = spice_number(words[3]);
  if (!(value >= 0) || value >= kResistanceFloor) return false;
  out = "vshort_" + words[0] + " " + words[1] + " " + words[2] + " 0";
  return true;
}

std::map<std::string, Block> index_blocks(const std::vector<std::string>& lines, const std::string& source) {
  std::map<std::string, Block> blocks;
  for (size_t i = 0; i < lines.size(); ++i) {
    if (directive(lines[i]) != ".subckt") continue;
    std::vector<std::string> words = split_words(lines[i]);
    if (words.size() < 2) throw Error(source + ":" + std::to_string(i + 1) + ": .subckt without a name");
    Block block{words[1], i, i};
    int depth = 1;
    size_t j = i + 1;
    for (; j < lines.size(); ++j) {
      std::string word = directive(lines[j]);
      if (word == ".subckt") ++depth;
      if (word == ".ends" && --depth == 0) break;
    }
    if (j >= lines.size()) throw Error(source + ":" + std::to_string(i + 1) + ": .subckt " + words[1] + " has no .ends");
    block.end = j;
    blocks.emplace(lower(block.name), block);
    i = j;
  }
  return blocks;
}

// List the subcircuits a block instantiates, the last word of each X statement that is no parameter
std::vector<std::string> instantiated(const std::vector<std::string>& lines, const Block& block) {
  std::vector<std::string> names;
  for (size_t i = block.begin + 1; i < block.end; ++i) {
    std::string line = strip_annotations(lines[i]);
    if (line.empty() || std::tolower(static_cast<unsigned char>(line[0])) != 'x') continue;
    std::string statement = line;
    for (size_t j = i + 1; j < block.end && !lines[j].empty() && lines[j][0] == '+'; ++j)
      statement += " " + strip_annotations(lines[j]).substr(1);
    std::vector<std::string> words = split_words(statement);
    for (auto word = words.rbegin(); word != words.rend(); ++word) {
      if (word->find('=') == std::string::npos) {
        names.push_back(*word);
        break;
      }
    }
  }
  return names;
}

}  // namespace

std::string import_cell_netlist(const std::string& netlist_text, const std::string& cell,
                                const std::string& source_name) {
  const std::vector<std::string> lines = split_lines(netlist_text);
  const std::map<std::string, Block> blocks = index_blocks(lines, source_name);

  auto found = blocks.find(lower(cell));
  if (found == blocks.end()) throw Error("cell " + cell + " is not defined in " + source_name);

  // Gather the cell and every subcircuit it reaches
  std::map<size_t, const Block*> needed;
  std::vector<const Block*> pending{&found->second};
  std::set<std::string> seen{found->first};
  while (!pending.empty()) {
    const Block* block = pending.back();
    pending.pop_back();
    needed.emplace(block->begin, block);
    for (const auto& name : instantiated(lines, *block)) {
      std::string key = lower(name);
      if (!seen.insert(key).second) continue;
      auto child = blocks.find(key);
      if (child == blocks.end())
        throw Error("subcircuit " + name + " used by " + block->name + " is not defined in " + source_name);
      pending.push_back(&child->second);
    }
  }

  // Copy the blocks in file order
  std::string out;
  int shorts = 0;
  for (const auto& [begin, block] : needed) {
    out += "\n";
    bool device = false;
    for (size_t i = block->begin; i <= block->end; ++i) {
      std::string line = strip_annotations(lines[i]);
      size_t first = 0;
      while (first < line.size() && is_blank(line[first])) ++first;
      if (first >= line.size() || line[first] == '*') continue;

      if (line[first] == '+') {
        if (line.find_first_not_of(" \t", first + 1) == std::string::npos) continue;
        if (device) {
          line = drop_width(line);
          if (line == "+") continue;
        }
      } else {
        device = line[first] == 'M' || line[first] == 'm';
        if (device) {
          line = line.substr(first);
          line[0] = 'N';
          line = drop_width(line);
        } else {
          std::string source;
          if (short_of(line, source)) {
            line = source;
            ++shorts;
          }
        }
      }
      out += line + "\n";
    }
  }

  std::string header = "* " + found->second.name + " from " + source_name + "\n";
  header += "* MOSFETs renamed M to N for the OSDI model, W and extractor annotations removed\n";
  if (shorts > 0)
    header += "* " + std::to_string(shorts) + " resistors under 1 mOhm written as 0 V sources\n";
  return header + out;
}

}  // namespace islet::kit
