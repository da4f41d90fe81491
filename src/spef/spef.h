// SPEF reading and writing
#pragma once
#include <string>
#include <vector>

namespace islet::spef {

// One *CONN entry: *P port or *I instance pin
struct Connection {
  char kind = 'I';           // 'P' or 'I'
  std::string name;          // port name, or INSTANCE:PIN
  char direction = 'I';      // 'I', 'O' or 'B'
  std::string cell;          // *D cell of an instance pin; empty for a port
};

struct GroundCap {
  std::string node;
  double value = 0;          // file capacitance unit
};

struct CouplingCap {
  std::string node;          // node of this net
  std::string other;         // node of another net
  double value = 0;
};

struct Resistor {
  std::string from, to;
  double value = 0;          // file resistance unit
};

struct Port {
  std::string name;
  char direction = 'I';
};

// One *D_NET
struct Net {
  std::string name;
  double total_cap = 0;
  std::vector<Connection> connections;
  std::vector<GroundCap> ground;
  std::vector<CouplingCap> coupling;
  std::vector<Resistor> resistors;
};

// Unit of one of *T_UNIT, *C_UNIT, *R_UNIT, *L_UNIT, as written and in SI
struct Unit {
  double multiplier = 1;     // 1 in "1 FF"
  std::string name;          // FF
  double si = 0;             // 1e-15
};

struct Spef {
  std::vector<std::string> comments;   // written as // lines before *SPEF
  std::string standard = "IEEE 1481-1998";
  // Strings are kept as written between the quotes. Several *DESIGN_FLOW
  // strings are joined with their inner quotes, as in: A" "B
  std::string design, date, vendor, program, version, design_flow;
  char divider = '/', delimiter = ':';
  std::string bus_delimiter = "[ ]";  // as written, "[]" or "[ ]"
  Unit time{1, "PS", 1e-12}, capacitance{1, "FF", 1e-15}, resistance{1, "KOHM", 1e3}, inductance{1, "HENRY", 1};
  std::vector<Port> ports;
  std::vector<Net> nets;

  const Net* net(const std::string& name) const;  // nullptr when absent
};

// Parse a detailed SPEF. Throws Error as "SOURCE:LINE: reason" for a garbled,
// truncated or inconsistent file.
Spef read(const std::string& text, const std::string& source);
Spef read_file(const std::string& path);

// Text of a detailed SPEF; read(write(x)) gives x back
std::string write(const Spef& spef);

}  // namespace islet::spef
