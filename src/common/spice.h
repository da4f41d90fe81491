// SPICE number text
#pragma once
#include <string>

namespace islet {

// Value of a SPICE number with an optional scale suffix (f p n u m k meg g t,
// any case); letters after it, such as a unit, are ignored as SPICE does.
// NaN when the text does not start with a number or other characters follow.
double spice_number(const std::string& word);

// Deck text of a value in SI units, ten significant digits
std::string spice_text(double value);

// Six significant digits, as a report prints a figure
std::string general_text(double value);

// Shortest text that reads back as the same double
std::string exact_text(double value);

}  // namespace islet
