// SPEF reader and writer tests
#include <gtest/gtest.h>

#include <algorithm>
#include <iostream>
#include <string>

#include "common/error.h"
#include "spef/spef.h"

using islet::Error;
using namespace islet::spef;

namespace {

void progress(const std::string& text) { std::cout << "[spef] " << text << std::endl; }

const std::string kHeader = R"(*SPEF "IEEE 1481-1998"
*DESIGN "adder"
*DATE "unknown"
*VENDOR "islet"
*PROGRAM "islet_tests"
*VERSION "1"
*DESIGN_FLOW "EXTERNAL_LOADS"
*DIVIDER /
*DELIMITER :
*BUS_DELIMITER [ ]
*T_UNIT 1 PS
*C_UNIT 1 FF
*R_UNIT 1 KOHM
*L_UNIT 1 HENRY
)";

// Net b with a pin, a ground and a coupling capacitor to net a
const std::string kNetB = R"(
*D_NET b 1.5
*CONN
*I u2:Y O *D INVx1_ASAP7_75t_R
*CAP
1 b:1 1
2 b:1 a:1 0.5
*RES
1 u2:Y b:1 0.1
*END
)";

std::string line_of(const std::string& text, const std::string& marker) {
  size_t at = text.find(marker);
  EXPECT_NE(at, std::string::npos) << marker;
  return std::to_string(1 + std::count(text.begin(), text.begin() + at, '\n'));
}

// Read text that must fail and return the message
std::string failure(const std::string& text) {
  try {
    read(text, "bad.spef");
  } catch (const Error& error) {
    progress(std::string("refused: ") + error.what());
    return error.what();
  }
  ADD_FAILURE() << "read accepted:\n" << text;
  return "";
}

void expect_failure(const std::string& text, const std::string& line, const std::string& words) {
  std::string message = failure(text);
  EXPECT_EQ(message.rfind("bad.spef:" + line + ": ", 0), 0u) << message;
  EXPECT_NE(message.find(words), std::string::npos) << message;
}

void expect_same(const Unit& a, const Unit& b) {
  EXPECT_EQ(a.multiplier, b.multiplier);
  EXPECT_EQ(a.name, b.name);
  EXPECT_EQ(a.si, b.si);
}

void expect_same(const Spef& a, const Spef& b) {
  EXPECT_EQ(a.comments, b.comments);
  EXPECT_EQ(a.standard, b.standard);
  EXPECT_EQ(a.design, b.design);
  EXPECT_EQ(a.date, b.date);
  EXPECT_EQ(a.vendor, b.vendor);
  EXPECT_EQ(a.program, b.program);
  EXPECT_EQ(a.version, b.version);
  EXPECT_EQ(a.design_flow, b.design_flow);
  EXPECT_EQ(a.divider, b.divider);
  EXPECT_EQ(a.delimiter, b.delimiter);
  EXPECT_EQ(a.bus_delimiter, b.bus_delimiter);
  expect_same(a.time, b.time);
  expect_same(a.capacitance, b.capacitance);
  expect_same(a.resistance, b.resistance);
  expect_same(a.inductance, b.inductance);
  ASSERT_EQ(a.ports.size(), b.ports.size());
  for (size_t i = 0; i < a.ports.size(); ++i) {
    EXPECT_EQ(a.ports[i].name, b.ports[i].name);
    EXPECT_EQ(a.ports[i].direction, b.ports[i].direction);
  }
  ASSERT_EQ(a.nets.size(), b.nets.size());
  for (size_t i = 0; i < a.nets.size(); ++i) {
    const Net& x = a.nets[i];
    const Net& y = b.nets[i];
    EXPECT_EQ(x.name, y.name);
    EXPECT_EQ(x.total_cap, y.total_cap);
    ASSERT_EQ(x.connections.size(), y.connections.size());
    for (size_t j = 0; j < x.connections.size(); ++j) {
      EXPECT_EQ(x.connections[j].kind, y.connections[j].kind);
      EXPECT_EQ(x.connections[j].name, y.connections[j].name);
      EXPECT_EQ(x.connections[j].direction, y.connections[j].direction);
      EXPECT_EQ(x.connections[j].cell, y.connections[j].cell);
    }
    ASSERT_EQ(x.ground.size(), y.ground.size());
    for (size_t j = 0; j < x.ground.size(); ++j) {
      EXPECT_EQ(x.ground[j].node, y.ground[j].node);
      EXPECT_EQ(x.ground[j].value, y.ground[j].value);
    }
    ASSERT_EQ(x.coupling.size(), y.coupling.size());
    for (size_t j = 0; j < x.coupling.size(); ++j) {
      EXPECT_EQ(x.coupling[j].node, y.coupling[j].node);
      EXPECT_EQ(x.coupling[j].other, y.coupling[j].other);
      EXPECT_EQ(x.coupling[j].value, y.coupling[j].value);
    }
    ASSERT_EQ(x.resistors.size(), y.resistors.size());
    for (size_t j = 0; j < x.resistors.size(); ++j) {
      EXPECT_EQ(x.resistors[j].from, y.resistors[j].from);
      EXPECT_EQ(x.resistors[j].to, y.resistors[j].to);
      EXPECT_EQ(x.resistors[j].value, y.resistors[j].value);
    }
  }
}

// Two coupled nets with values that need all 17 digits
Spef sample() {
  Spef spef;
  spef.comments = {"written by islet_tests", "", "  indented"};
  spef.design = "adder";
  spef.date = "unknown";
  spef.vendor = "islet";
  spef.program = "islet_tests";
  spef.version = "1";
  spef.design_flow = "NAME_SCOPE LOCAL\" \"PIN_CAP NONE";
  spef.bus_delimiter = "[]";
  spef.time = {1, "NS", 1e-9};
  spef.capacitance = {1, "PF", 1e-12};
  spef.resistance = {1, "OHM", 1};
  spef.inductance = {1, "UH", 1e-6};
  spef.ports = {{"a", 'I'}, {"y", 'O'}};

  Net a;
  a.name = "a";
  a.connections = {{'P', "a", 'I', ""}, {'I', "u1:A", 'I', "INVx1_ASAP7_75t_R"}};
  a.ground = {{"a:1", 0.1 + 0.2}, {"u1:A", 1.0 / 3}};
  a.coupling = {{"a:1", "y:1", 2.5e-7}};
  a.resistors = {{"a", "a:1", 1.0 / 7}, {"a:1", "u1:A", 123456.789}};
  a.total_cap = 0.1 + 0.2 + 1.0 / 3 + 2.5e-7;

  Net y;
  y.name = "y";
  y.connections = {{'I', "u1:Y", 'O', "INVx1_ASAP7_75t_R"}, {'P', "y", 'O', ""}};
  y.ground = {{"y:1", 1e-20}};
  y.coupling = {{"y:1", "a:1", 2.5e-7}};
  y.resistors = {{"u1:Y", "y:1", 0.5}, {"y:1", "y", 2e5}};
  y.total_cap = 1e-20 + 2.5e-7;
  spef.nets = {a, y};
  return spef;
}

}  // namespace

TEST(Spef, RoundTrip) {
  Spef original = sample();
  std::string text = write(original);
  progress("wrote " + std::to_string(text.size()) + " bytes");
  Spef again = read(text, "round.spef");
  expect_same(original, again);
  EXPECT_EQ(write(again), text);
  EXPECT_EQ(write(original), text);
  EXPECT_EQ(text.rfind("// written by islet_tests\n//\n//   indented\n*SPEF \"IEEE 1481-1998\"\n", 0), 0u);
  EXPECT_NE(text.find("*DESIGN_FLOW \"NAME_SCOPE LOCAL\" \"PIN_CAP NONE\"\n"), std::string::npos);
  EXPECT_NE(text.find("*C_UNIT 1 PF\n"), std::string::npos);
  EXPECT_NE(text.find("*CAP\n1 a:1 0.30000000000000004\n2 u1:A 0.3333333333333333\n3 a:1 y:1 2.5e-07\n"),
            std::string::npos);
  EXPECT_NE(text.find("*END\n\n*D_NET y "), std::string::npos);
}

TEST(Spef, ReadsNameMapAndPorts) {
  const std::string text = R"(// test input
*SPEF "IEEE 1481-1998"
*DESIGN "inv_chain"
*DATE "unknown"
*VENDOR "islet"
*PROGRAM "hand"
*VERSION "1.0"
*DESIGN_FLOW "NAME_SCOPE LOCAL" "PIN_CAP NONE"
*DIVIDER /
*DELIMITER :
*BUS_DELIMITER []
*T_UNIT 1 NS
*C_UNIT 1 PF
*R_UNIT 1 OHM
*L_UNIT 1 HENRY

*NAME_MAP
*1 in
*2 mid
*4 u1
*5 u2

*PORTS
*1 I *C 0.0 1.5
out O

// mid runs from u1 to u2
*D_NET *2 0.0035
*CONN
*I *4:Y O *C 1.0 2.0 *D INVx1_ASAP7_75t_R
*I *5:A I *L 0.0006 *D INVx2_ASAP7_75t_R
*CAP
1 *2:1 0.001
2 *4:Y 0.0005
3 *2:1 *1:1 0.002
*RES
1 *4:Y *2:1 12.5
2 *2:1 *5:A 7.25
*END

*D_NET *1 0.003
*CONN
*P *1 I
*I *4:A I *D INVx1_ASAP7_75t_R
*CAP
1 *2:1 *1:1 0.002
2 *1 0.001
*RES
1 *1 *1:1 3
2 *1:1 *4:A 4
*END
)";
  Spef spef = read(text, "hand.spef");
  EXPECT_EQ(spef.comments, std::vector<std::string>{"test input"});
  EXPECT_EQ(spef.design, "inv_chain");
  EXPECT_EQ(spef.design_flow, "NAME_SCOPE LOCAL\" \"PIN_CAP NONE");
  EXPECT_EQ(spef.bus_delimiter, "[]");
  EXPECT_EQ(spef.time.name, "NS");
  EXPECT_DOUBLE_EQ(spef.capacitance.si, 1e-12);
  EXPECT_DOUBLE_EQ(spef.resistance.si, 1);
  ASSERT_EQ(spef.ports.size(), 2u);
  EXPECT_EQ(spef.ports[0].name, "in");
  EXPECT_EQ(spef.ports[1].direction, 'O');

  ASSERT_EQ(spef.nets.size(), 2u);
  const Net* mid = spef.net("mid");
  ASSERT_NE(mid, nullptr);
  EXPECT_EQ(mid->connections[0].name, "u1:Y");
  EXPECT_EQ(mid->connections[0].direction, 'O');
  EXPECT_EQ(mid->connections[1].cell, "INVx2_ASAP7_75t_R");
  EXPECT_EQ(mid->ground[1].node, "u1:Y");
  EXPECT_EQ(mid->coupling[0].node, "mid:1");
  EXPECT_EQ(mid->coupling[0].other, "in:1");
  EXPECT_EQ(mid->resistors[1].to, "u2:A");
  EXPECT_EQ(mid->resistors[1].value, 7.25);

  // The own node of a coupling capacitor can be written second
  const Net* in = spef.net("in");
  ASSERT_NE(in, nullptr);
  EXPECT_EQ(in->connections[0].kind, 'P');
  EXPECT_EQ(in->coupling[0].node, "in:1");
  EXPECT_EQ(in->coupling[0].other, "mid:1");
  EXPECT_EQ(in->ground[0].node, "in");
  EXPECT_EQ(spef.net("out"), nullptr);
}

TEST(Spef, MissingEndThrows) {
  std::string text = kHeader + "\n*D_NET a 1\n*CAP\n1 a:1 1\n" + kNetB;
  expect_failure(text, line_of(text, "*D_NET b"), "net a has no *END");
}

TEST(Spef, UnknownOrMissingUnitThrows) {
  std::string unknown = kHeader;
  unknown.replace(unknown.find("1 FF"), 4, "1 XF");
  unknown += kNetB;
  expect_failure(unknown, line_of(unknown, "*C_UNIT"), "unknown capacitance unit XF");

  std::string missing = kHeader;
  missing.erase(missing.find("*L_UNIT"));
  missing += kNetB;
  expect_failure(missing, line_of(missing, "*D_NET b"), "no *L_UNIT");
}

TEST(Spef, NodeOfAnotherNetThrows) {
  std::string ground = kHeader + kNetB + "\n*D_NET a 1\n*CAP\n1 b:2 1\n*END\n";
  expect_failure(ground, line_of(ground, "1 b:2 1"), "*CAP node b:2 is not a node of net a but of net b");

  std::string pin = kHeader + kNetB + "\n*D_NET a 0\n*CONN\n*P a I\n*RES\n1 a u2:Y 0.5\n*END\n";
  expect_failure(pin, line_of(pin, "1 a u2:Y"), "*RES node u2:Y is not a node of net a but of net b");
}

TEST(Spef, NonPositiveResistanceThrows) {
  for (const std::string value : {"-0.5", "0"}) {
    std::string text = kHeader + "\n*D_NET a 0\n*RES\n1 a a:1 " + value + "\n*END\n";
    expect_failure(text, line_of(text, "1 a a:1"), "resistance must be above zero");
  }
}

TEST(Spef, CouplingToUndefinedNetThrows) {
  std::string text = kHeader + "\n*D_NET a 1.5\n*CAP\n1 a:1 1\n2 zz:1 a:1 0.5\n*END\n" + kNetB;
  expect_failure(text, line_of(text, "2 zz:1"), "goes to node zz:1, which is on no net defined");
}

TEST(Spef, TruncatedFileThrows) {
  std::string header = kHeader.substr(0, kHeader.find("*R_UNIT"));
  expect_failure(header, line_of(header, "*C_UNIT"), "file ends inside the header");

  std::string net = kHeader + "\n*D_NET a 1\n*CAP\n1 a:1 1\n*RES\n1 a a:1";
  expect_failure(net, line_of(net, "1 a a:1"), "file ends inside net a");
}

TEST(Spef, DuplicateNetThrows) {
  std::string text = kHeader + "\n*D_NET a 1\n*CAP\n1 a:1 1\n*END\n" + kNetB + "\n*D_NET a 0\n*END\n";
  expect_failure(text, line_of(text, "*D_NET a 0"), "net a is defined twice, first on line " + line_of(text, "*D_NET a 1"));
}

TEST(Spef, EmptyFileThrows) {
  expect_failure("", "1", "file is empty");
  expect_failure("  \n\t\n\n", "3", "file is empty");
  expect_failure("// header to follow\n\n", "2", "file is empty");
}

TEST(Spef, TotalCapacitanceMismatchThrows) {
  for (const std::string total : {"1.6", "1.4"}) {
    std::string text = kHeader + "\n*D_NET a " + total + "\n*CAP\n1 a:1 1\n2 a:1 b:1 0.5\n*END\n" + kNetB;
    expect_failure(text, line_of(text, "*D_NET a"), "its capacitors add up to 1.5");
  }

  // A difference within 0.1% is accepted
  std::string close = kHeader + "\n*D_NET a 1.5014\n*CAP\n1 a:1 1\n2 a:1 b:1 0.5\n*END\n" + kNetB;
  EXPECT_NO_THROW(read(close, "close.spef"));
}

TEST(Spef, OtherFaultsThrow) {
  std::string net = kHeader + "\n*D_NET a 1\n*CONN\n*P a I\n*CAP\n1 a:1 1\n*END\n";
  auto expect = [&](const std::string& from, const std::string& to, const std::string& words) {
    std::string text = net;
    text.replace(text.find(from), from.size(), to);
    expect_failure(text, line_of(text, to), words);
  };
  expect("1 a:1 1", "1 a:1 1.0x", "value 1.0x of capacitor 1 is not a number");
  expect("*D_NET a 1", "*D_NET a -1", "total capacitance of net a is negative");
  expect("1 a:1 1", "1 a:1 -1", "capacitor 1 of net a is negative");
  expect("*CAP", "*INDUC", "unknown keyword *INDUC");
  expect("*P a I", "*P a X", "direction X");
}

TEST(Spef, ReadFileNamesMissingPath) {
  try {
    read_file("/nonexistent/islet/none.spef");
    FAIL() << "read_file accepted a missing file";
  } catch (const Error& error) {
    EXPECT_NE(std::string(error.what()).find("/nonexistent/islet/none.spef"), std::string::npos) << error.what();
  }
}
