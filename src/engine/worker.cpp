// Worker process: one libngspice session serving the pool
#include <cerrno>
#include <cmath>
#include <csignal>
#include <cstdint>
#include <cstdio>
#include <cstring>
#include <iostream>
#include <set>
#include <sstream>
#include <string>
#include <vector>

#include <elf.h>
#include <sys/prctl.h>
#include <time.h>
#include <unistd.h>

#include <ngspice/sharedspice.h>
#include <nlohmann/json.hpp>

#include "common/error.h"
#include "common/files.h"
#include "engine/cache.h"
#include "engine/engine.h"

namespace islet::engine {

namespace {

using json = nlohmann::json;

// Give ngspice names the form the measurements use: time, v(node), i(source)
std::string vector_name(const std::string& raw) {
  std::string name;
  for (char c : raw) name += static_cast<char>(std::tolower(static_cast<unsigned char>(c)));

  static const std::string branch = "#branch";
  if (name.size() > branch.size() &&
      name.compare(name.size() - branch.size(), branch.size(), branch) == 0)
    return "i(" + name.substr(0, name.size() - branch.size()) + ")";
  if (name == "time" || name == "frequency" || name.find("-sweep") != std::string::npos) return name;
  if (name.empty() || name.find('(') != std::string::npos || name[0] == '@') return name;
  return "v(" + name + ")";
}

class Session {
 public:
  // Set up ngspice and load the device model
  void start(const std::string& osdi) {
    capture_ = true;
    ngSpice_Init(&Session::on_char, &Session::on_status, &Session::on_exit, &Session::on_data,
                 &Session::on_init_data, nullptr, this);
    capture_ = false;
    command("set num_threads=1");
    if (!osdi.empty()) command(osdi_command(osdi));
    start_messages_ = flagged_;
    if (exited_) start_messages_.push_back(exit_reason());
    flagged_.clear();
  }

  std::string version() const {
    for (const auto& line : banner_lines_) {
      auto at = line.find("ngspice-");
      if (at == std::string::npos) continue;
      auto end = line.find_first_of(" \t", at);
      return line.substr(at, end == std::string::npos ? std::string::npos : end - at);
    }
    return std::string("ngspice-") + NGSPICE_PACKAGE_VERSION;
  }

  const std::vector<std::string>& start_messages() const { return start_messages_; }
  bool exited() const { return exited_; }

  // Load a deck; the flagged lines fail every point of the job
  json load(const std::string& deck) {
    deck_ = deck;
    flagged_.clear();
    output_.clear();
    recording_ = true;
    load_circuit();
    recording_ = false;
    bool ok = flagged_.empty() && !exited_;
    json reply = {{"type", "loaded"}, {"ok", ok}, {"messages", flagged_}};

    // ngspice gives up with a line that names no cause, so the reason is what it printed before
    if (exited_) {
      std::string complaint = load_complaint(errors_);
      reply["reason"] = "deck load: " + (complaint.empty() ? exit_reason() : complaint);
    }

    // the whole load output lets the pool find the line that ngspice quotes
    if (!ok) reply["output"] = output_;
    output_.clear();
    errors_.clear();
    altered_.clear();
    return reply;
  }

  json run_point(const json& params, const std::string& analysis) {
    flagged_.clear();
    vectors_.clear();
    names_.clear();
    rows_ = 0;
    bad_value_.clear();

    // reload when a name set by an earlier point is missing, so that it takes the deck value
    std::set<std::string> names;
    for (auto it = params.begin(); it != params.end(); ++it) names.insert(it.key());
    bool reload = false;
    for (const auto& name : altered_) reload = reload || !names.count(name);
    if (reload) {
      load_circuit();
      altered_.clear();
    }

    // set the point and run the analysis in the foreground
    for (auto it = params.begin(); it != params.end(); ++it) {
      command("alterparam " + it.key() + "=" + exact_number(it.value().get<double>()));
      altered_.insert(it.key());
    }
    if (!exited_) command("reset");
    if (!exited_) command(analysis);

    json reply = {{"type", "result"}, {"messages", flagged_}};
    std::string reason;
    if (!flagged_.empty())
      reason = "simulator message: " + flagged_.front();
    else if (exited_)
      reason = exit_reason();
    else if (!bad_value_.empty())
      reason = bad_value_;
    else if (rows_ == 0)
      reason = "no data returned by '" + analysis + "'";

    reply["ok"] = reason.empty();
    if (reason.empty()) {
      json vectors = json::object();
      for (size_t i = 0; i < names_.size(); ++i) vectors[names_[i]] = encode_vector(vectors_[i]);
      reply["vectors"] = std::move(vectors);
    } else {
      reply["reason"] = reason;
    }
    // a failed point keeps its counts too, because they tell how it failed
    if (!exited_) reply["stats"] = solver_stats();

    // free the plot, because every run adds one
    if (!exited_) command("destroy all");
    return reply;
  }

 private:
  void command(const std::string& text) {
    std::vector<char> line(text.begin(), text.end());
    line.push_back('\0');
    ngSpice_Command(line.data());
  }

  void load_circuit() {
    // drop the previous circuit; its complaint when a failed load left none is no concern of this deck
    if (loaded_) command("remcirc");
    flagged_.clear();
    errors_.clear();

    // send the deck line by line
    std::vector<std::string> lines;
    std::istringstream in(deck_);
    for (std::string line; std::getline(in, line);) {
      if (!line.empty() && line.back() == '\r') line.pop_back();
      lines.push_back(line);
    }
    std::vector<char*> pointers;
    for (auto& line : lines) pointers.push_back(&line[0]);
    pointers.push_back(nullptr);
    ngSpice_Circ(pointers.data());
    loaded_ = true;

    // suppress the initial solution table, whose node names would go through the scan
    if (!exited_) command("option noinit");
  }

  // ngspice's counts of the analysis just run; reset clears them before each point
  json solver_stats() {
    stats_lines_.clear();
    capture_stats_ = true;
    command("rusage totiter accept rejected time");
    capture_stats_ = false;
    SolverStats stats = parse_solver_stats(stats_lines_);
    return {{"iterations", stats.iterations}, {"accepted", stats.accepted}, {"rejected", stats.rejected},
            {"analysis_s", stats.analysis_seconds}};
  }

  std::string exit_reason() const {
    return "ngspice requested exit (status " + std::to_string(exit_status_) + ")";
  }

  static int on_char(char* text, int, void* self) {
    auto* session = static_cast<Session*>(self);
    std::string line = text ? text : "";
    const bool error = line.compare(0, 7, "stderr ") == 0;
    for (const char* prefix : {"stdout ", "stderr "})
      if (line.compare(0, std::strlen(prefix), prefix) == 0) line.erase(0, std::strlen(prefix));
    if (session->capture_) session->banner_lines_.push_back(line);
    if (session->recording_) session->output_.push_back(line);
    if (session->recording_ && error) session->errors_.push_back(line);
    if (session->capture_stats_) session->stats_lines_.push_back(line);
    if (is_flagged_line(line)) session->flagged_.push_back(line);
    return 0;
  }

  static int on_status(char*, int, void*) { return 0; }

  static int on_exit(int status, NG_BOOL, NG_BOOL, int, void* self) {
    auto* session = static_cast<Session*>(self);
    session->exited_ = true;
    session->exit_status_ = status;
    return 0;
  }

  static int on_init_data(pvecinfoall info, int, void* self) {
    auto* session = static_cast<Session*>(self);
    session->names_.clear();
    session->vectors_.clear();
    session->rows_ = 0;
    for (int i = 0; i < info->veccount; ++i) session->names_.push_back(vector_name(info->vecs[i]->vecname));
    session->vectors_.resize(session->names_.size());
    return 0;
  }

  // Every accepted time point arrives here, op included (one row)
  static int on_data(pvecvaluesall values, int, int, void* self) {
    auto* session = static_cast<Session*>(self);
    if (values->veccount != static_cast<int>(session->vectors_.size())) {
      session->bad_value_ = "vector count changed during the run";
      return 0;
    }
    for (int i = 0; i < values->veccount; ++i) {
      const vecvalues* value = values->vecsa[i];
      if (value->is_complex && session->bad_value_.empty())
        session->bad_value_ = "complex vector " + session->names_[i] + " is not supported";
      if (!std::isfinite(value->creal) && session->bad_value_.empty())
        session->bad_value_ = "non-finite value in " + session->names_[i];
      session->vectors_[i].push_back(value->creal);
    }
    ++session->rows_;
    return 0;
  }

  std::string deck_;
  bool loaded_ = false;
  bool capture_ = false;
  bool recording_ = false;
  bool capture_stats_ = false;
  std::vector<std::string> stats_lines_;
  bool exited_ = false;
  int exit_status_ = 0;
  std::vector<std::string> banner_lines_;
  std::vector<std::string> start_messages_;
  std::vector<std::string> flagged_;
  std::vector<std::string> output_;
  std::vector<std::string> errors_;
  std::set<std::string> altered_;
  std::vector<std::string> names_;
  std::vector<std::vector<double>> vectors_;
  long rows_ = 0;
  std::string bad_value_;
};

// CPU time of the whole worker process, every ngspice thread included
double process_cpu_seconds() {
  timespec now{};
  if (::clock_gettime(CLOCK_PROCESS_CPUTIME_ID, &now) != 0) return -1;
  return static_cast<double>(now.tv_sec) + 1e-9 * static_cast<double>(now.tv_nsec);
}

// Pool process that started this worker
pid_t pool_process = 0;

void on_parent_signal(int);

// Polls of 1 ms for the kernel to hand the worker to a new parent
constexpr int kParentPolls = 200;

// The pool's socket closes before the kernel reparents the worker and sends
// the parent-death signal, so a channel that ends without a quit request may
// mean that the pool has just ended. Wait for the reparenting a bounded number
// of polls, and log the end of the pool as the signal would.
void wait_for_parent_end() {
  if (pool_process <= 0) return;
  for (int poll = 0; poll < kParentPolls; ++poll) {
    on_parent_signal(SIGUSR1);
    ::usleep(1000);
  }
}

void send_text(int fd, const std::string& text) {
  size_t done = 0;
  while (done < text.size()) {
    ssize_t count = ::write(fd, text.data() + done, text.size() - done);
    if (count < 0 && errno == EINTR) continue;
    if (count <= 0) {
      wait_for_parent_end();
      throw Error("worker: lost the pool connection");
    }
    done += static_cast<size_t>(count);
  }
}

void send_line(int fd, const json& message) { send_text(fd, message.dump() + "\n"); }

// The kernel sends the parent-death signal when the thread that spawned the
// worker ends, which need not be the end of its process. The worker ends only
// once its parent is no longer the pool process.
void on_parent_signal(int) {
  if (::getppid() == pool_process) return;
  static const char text[] = "worker: the pool process has ended, so this worker ends\n";
  if (::write(STDERR_FILENO, text, sizeof text - 1) < 0) {
  }
  ::_exit(1);
}

// Have the kernel signal the end of the pool process, then check that it has
// not already ended
void follow_parent(long parent) {
  pool_process = static_cast<pid_t>(parent);
  struct sigaction action {};
  action.sa_handler = on_parent_signal;
  action.sa_flags = SA_RESTART;
  sigemptyset(&action.sa_mask);
  if (::sigaction(SIGUSR1, &action, nullptr) != 0 || ::prctl(PR_SET_PDEATHSIG, SIGUSR1) != 0)
    throw Error(std::string("worker: cannot watch the pool process: ") + std::strerror(errno));
  on_parent_signal(SIGUSR1);
}

}  // namespace

std::string osdi_command(const std::string& path) {
  // ngspice keeps double quotes as part of the name but strips single ones, so a
  // path with a space goes in single quotes and one holding a single quote is refused
  if (path.find_first_of("'\r\n") != std::string::npos)
    throw Error("device model path " + path + " holds a single quote or a line break, which ngspice cannot take");
  return "osdi '" + path + "'";
}

void check_shared_object(const std::string& path) {
  const std::string name = "device model " + path;
  std::string bytes;
  try {
    bytes = read_file(path);
  } catch (const Error& error) {
    throw Error("device model: " + std::string(error.what()));
  }
  const uint64_t size = bytes.size();

  // header
  Elf64_Ehdr header;
  if (size < sizeof header || bytes.compare(0, SELFMAG, ELFMAG) != 0)
    throw Error(name + " is not an ELF file (" + std::to_string(size) + " bytes)");
  std::memcpy(&header, bytes.data(), sizeof header);
  if (header.e_ident[EI_CLASS] != ELFCLASS64 || header.e_ident[EI_DATA] != ELFDATA2LSB)
    throw Error(name + " is not a 64-bit little-endian ELF file");
  if (header.e_type != ET_DYN) throw Error(name + " is not an ELF shared object");

  // a table must end inside the file; a truncated copy would fault when ngspice maps it
  auto check_table = [&](const char* what, uint64_t offset, uint64_t count, uint64_t entry, uint64_t expected) {
    if (count == 0) return;
    if (entry != expected) throw Error(name + " has a " + what + " entry size of " + std::to_string(entry));
    if (offset > size || count * entry > size - offset)
      throw Error(name + " is truncated or damaged: its " + what + " table ends at byte " +
                  std::to_string(offset + count * entry) + " but the file holds " + std::to_string(size) + " bytes");
  };
  check_table("program header", header.e_phoff, header.e_phnum, header.e_phentsize, sizeof(Elf64_Phdr));
  check_table("section header", header.e_shoff, header.e_shnum, header.e_shentsize, sizeof(Elf64_Shdr));

  // loaded segments
  for (uint64_t i = 0; i < header.e_phnum; ++i) {
    Elf64_Phdr segment;
    std::memcpy(&segment, bytes.data() + header.e_phoff + i * sizeof segment, sizeof segment);
    if (segment.p_type != PT_LOAD) continue;
    if (segment.p_offset > size || segment.p_filesz > size - segment.p_offset)
      throw Error(name + " is truncated or damaged: segment " + std::to_string(i) + " ends at byte " +
                  std::to_string(segment.p_offset + segment.p_filesz) + " but the file holds " +
                  std::to_string(size) + " bytes");
  }
}

int worker_main(const std::string& run_dir, const std::string& osdi, long parent) {
  if (parent > 0) follow_parent(parent);

  // A write to a closed channel returns an error instead of ending the worker unlogged
  std::signal(SIGPIPE, SIG_IGN);

  // take the protocol channel off stdout, so that stray prints land in the log
  int channel = ::dup(STDOUT_FILENO);
  if (channel < 0 || ::dup2(STDERR_FILENO, STDOUT_FILENO) < 0) throw Error("worker: cannot set up stdout");

  // run in its own folder; ngspice reads a .spiceinit from the working folder
  make_dirs(run_dir);
  if (::chdir(run_dir.c_str()) != 0) throw Error("worker: cannot enter " + run_dir + ": " + std::strerror(errno));

  std::vector<std::string> problems;
  if (file_exists(".spiceinit")) problems.push_back("run folder " + run_dir + " holds a .spiceinit");

  // check the device model before ngspice maps it, and log it first, so that a crash in the load still names it
  if (!osdi.empty()) {
    std::cerr << "worker: loading device model " << osdi << std::endl;
    try {
      osdi_command(osdi);
      check_shared_object(osdi);
    } catch (const Error& error) {
      problems.push_back(error.what());
    }
  }

  // start ngspice and say hello
  static Session session;
  if (problems.empty()) {
    session.start(osdi);
    for (const auto& line : session.start_messages()) problems.push_back(line);
  }
  for (const auto& line : problems) std::cerr << "worker: " << line << std::endl;
  send_line(channel, {{"type", "hello"},
                      {"version", session.version()},
                      {"pid", static_cast<long>(::getpid())},
                      {"ok", problems.empty()},
                      {"messages", problems},
                      {"cpu_s", process_cpu_seconds()}});
  if (!problems.empty()) return 1;

  // serve requests until the pool closes the channel
  for (;;) {
    // Take the CPU clock before the read, because waiting costs nothing and the
    // read and parse of a request belong to it.
    const double cpu_before = process_cpu_seconds();
    std::string line;
    if (!std::getline(std::cin, line)) {
      wait_for_parent_end();
      break;
    }
    if (line.empty()) continue;
    json request = json::parse(line, nullptr, false);
    if (request.is_discarded() || !request.contains("type")) throw Error("worker: bad request");

    std::string type = request["type"].get<std::string>();
    json reply;
    if (type == "load")
      reply = session.load(request.at("deck").get<std::string>());
    else if (type == "point")
      reply = session.run_point(request.at("params"), request.at("analysis").get<std::string>());
    else if (type == "quit")
      break;
    else
      throw Error("worker: unknown request " + type);

    // an ngspice that asked to exit cannot be trusted with the next request
    reply["exit"] = session.exited();

    // Append the CPU time to the encoded reply, so that it covers the encoding
    // of the vectors too. Only the write itself is left out.
    std::string text = reply.dump();
    const double cpu_after = process_cpu_seconds();
    const double cpu = cpu_before < 0 || cpu_after < 0 ? -1.0 : cpu_after - cpu_before;
    text.insert(text.size() - 1, ",\"cpu_s\":" + json(cpu).dump());
    send_text(channel, text + "\n");
    if (session.exited()) return 3;
  }
  return 0;
}

}  // namespace islet::engine
