// SPEF writer
#include <charconv>
#include <cmath>

#include "common/error.h"
#include "spef/spef.h"

namespace islet::spef {
namespace {

// Shortest text that reads back to the same double, independent of the locale
std::string number(double value, const char* what, const std::string& owner) {
  if (!std::isfinite(value)) throw Error(std::string("SPEF writer: ") + what + " " + owner + " is not finite");
  if (value == 0.0) value = 0.0;  // no "-0" in the file
  char text[32];
  auto result = std::to_chars(text, text + sizeof text, value);
  return std::string(text, result.ptr);
}

std::string unit(const char* keyword, const Unit& unit) {
  return std::string(keyword) + " " + number(unit.multiplier, "multiplier of", keyword) + " " +
         unit.name + "\n";
}

}  // namespace

std::string write(const Spef& spef) {
  std::string out;

  // Write the comments, one line each
  for (const auto& comment : spef.comments) {
    size_t start = 0;
    for (;;) {
      size_t end = comment.find('\n', start);
      std::string line = comment.substr(start, end == std::string::npos ? std::string::npos : end - start);
      out += line.empty() ? "//\n" : "// " + line + "\n";
      if (end == std::string::npos) break;
      start = end + 1;
    }
  }

  // Write the header
  out += "*SPEF \"" + spef.standard + "\"\n";
  out += "*DESIGN \"" + spef.design + "\"\n";
  out += "*DATE \"" + spef.date + "\"\n";
  out += "*VENDOR \"" + spef.vendor + "\"\n";
  out += "*PROGRAM \"" + spef.program + "\"\n";
  out += "*VERSION \"" + spef.version + "\"\n";
  out += "*DESIGN_FLOW \"" + spef.design_flow + "\"\n";
  out += std::string("*DIVIDER ") + spef.divider + "\n";
  out += std::string("*DELIMITER ") + spef.delimiter + "\n";
  out += "*BUS_DELIMITER " + spef.bus_delimiter + "\n";
  out += unit("*T_UNIT", spef.time);
  out += unit("*C_UNIT", spef.capacitance);
  out += unit("*R_UNIT", spef.resistance);
  out += unit("*L_UNIT", spef.inductance);

  // Write the ports
  if (!spef.ports.empty()) {
    out += "\n*PORTS\n";
    for (const auto& port : spef.ports) out += port.name + " " + port.direction + "\n";
  }

  // Write the nets
  for (const auto& net : spef.nets) {
    out += "\n*D_NET " + net.name + " " + number(net.total_cap, "total capacitance of net", net.name) + "\n";
    if (!net.connections.empty()) {
      out += "*CONN\n";
      for (const auto& connection : net.connections) {
        out += std::string("*") + connection.kind + " " + connection.name + " " + connection.direction;
        if (!connection.cell.empty()) out += " *D " + connection.cell;
        out += "\n";
      }
    }

    // Number ground capacitors first and coupling capacitors after them
    size_t id = 0;
    if (!net.ground.empty() || !net.coupling.empty()) out += "*CAP\n";
    for (const auto& cap : net.ground)
      out += std::to_string(++id) + " " + cap.node + " " + number(cap.value, "a capacitor of net", net.name) + "\n";
    for (const auto& cap : net.coupling)
      out += std::to_string(++id) + " " + cap.node + " " + cap.other + " " +
             number(cap.value, "a coupling capacitor of net", net.name) + "\n";

    if (!net.resistors.empty()) out += "*RES\n";
    id = 0;
    for (const auto& resistor : net.resistors)
      out += std::to_string(++id) + " " + resistor.from + " " + resistor.to + " " +
             number(resistor.value, "a resistor of net", net.name) + "\n";
    out += "*END\n";
  }
  return out;
}

}  // namespace islet::spef
