// File helper tests
#include <csignal>
#include <cstdio>
#include <filesystem>
#include <fstream>
#include <functional>
#include <string>

#include <fcntl.h>
#include <sys/resource.h>
#include <sys/stat.h>
#include <sys/wait.h>
#include <unistd.h>

#include <gtest/gtest.h>

#include "common/error.h"
#include "common/files.h"
#include "common/table.h"

namespace {

namespace fs = std::filesystem;

std::string fresh_folder(const std::string& name) {
  fs::path folder = fs::temp_directory_path() / ("islet_files_" + name + "_" + std::to_string(::getpid()));
  fs::remove_all(folder);
  fs::create_directories(folder);
  return folder.string();
}

TEST(Files, Sha256StandardVectors) {
  std::printf("[files] SHA-256 of the FIPS 180-4 examples\n");
  EXPECT_EQ(islet::sha256_hex(""), "e3b0c44298fc1c149afbf4c8996fb92427ae41e4649b934ca495991b7852b855");
  EXPECT_EQ(islet::sha256_hex("abc"), "ba7816bf8f01cfea414140de5dae2223b00361a396177a9cb410ff61f20015ad");
  EXPECT_EQ(islet::sha256_hex("abcdbcdecdefdefgefghfghighijhijkijkljklmklmnlmnomnopnopq"),
            "248d6a61d20638b8e5c026930c3e6039a33ce45964ff2167f6ecedd419db06c1");

  std::printf("[files] SHA-256 of one million 'a' and of block-edge lengths\n");
  EXPECT_EQ(islet::sha256_hex(std::string(1000000, 'a')),
            "cdc76e5c9914fb9281a1c7e284d73e67f1809a48a497200e046d39ccc7112cd0");
  EXPECT_NE(islet::sha256_hex(std::string(55, 'x')), islet::sha256_hex(std::string(56, 'x')));
  EXPECT_NE(islet::sha256_hex(std::string(63, 'x')), islet::sha256_hex(std::string(64, 'x')));
}

TEST(Files, GzipRoundTrip) {
  std::printf("[files] gzip round trip of empty, text and binary data\n");
  std::string binary;
  for (int i = 0; i < 100000; ++i) binary += static_cast<char>((i * 7919) & 0xff);
  for (const std::string& data : {std::string(), std::string("v(y) 0.35\n"), binary}) {
    std::string packed = islet::gzip_compress(data);
    ASSERT_GE(packed.size(), 2u);
    EXPECT_EQ(static_cast<unsigned char>(packed[0]), 0x1f);
    EXPECT_EQ(static_cast<unsigned char>(packed[1]), 0x8b);
    EXPECT_EQ(islet::gzip_decompress(packed), data);
  }
}

TEST(Files, GzipGarbageThrows) {
  std::printf("[files] gzip_decompress rejects garbage, truncation and an empty input\n");
  EXPECT_THROW(islet::gzip_decompress("this is not a gzip stream at all, only text"), islet::Error);
  EXPECT_THROW(islet::gzip_decompress(""), islet::Error);

  std::string packed = islet::gzip_compress(std::string(5000, 'q'));
  EXPECT_THROW(islet::gzip_decompress(packed.substr(0, packed.size() / 2)), islet::Error);

  std::string flipped = packed;
  flipped[flipped.size() - 6] ^= 0x5a;  // inside the CRC32
  EXPECT_THROW(islet::gzip_decompress(flipped), islet::Error);
}

TEST(Files, ReadMissingFileNamesIt) {
  std::printf("[files] read_file of a missing file\n");
  std::string missing = fresh_folder("missing") + "/no_such_deck.sp";
  try {
    islet::read_file(missing);
    FAIL() << "read_file did not throw";
  } catch (const islet::Error& error) {
    EXPECT_NE(std::string(error.what()).find(missing), std::string::npos) << error.what();
  }
}

TEST(Files, ReadFolderNamesItAsAFolder) {
  std::printf("[files] read_file of a folder and of a .gz folder\n");
  const std::string folder = fresh_folder("read_folder");
  fs::create_directories(folder + "/nets.gz");
  for (const std::string& path : {folder, folder + "/nets.gz"}) {
    std::string message;
    try {
      islet::read_file(path);
    } catch (const islet::Error& error) {
      message = error.what();
    }
    std::printf("[files]   %s\n", message.c_str());
    EXPECT_EQ(message, "cannot read " + path + ": it is a folder, not a file");
  }
  fs::remove_all(folder);
}

TEST(Files, WriteAtomicAndReadBack) {
  std::string folder = fresh_folder("atomic");

  std::printf("[files] write_file_atomic leaves only the target\n");
  std::string path = folder + "/entry.txt";
  islet::write_file_atomic(path, "first");
  islet::write_file_atomic(path, "second");
  EXPECT_EQ(islet::read_file(path), "second");
  int count = 0;
  for (const auto& entry : fs::directory_iterator(folder)) {
    ++count;
    EXPECT_EQ(entry.path().filename(), "entry.txt");
  }
  EXPECT_EQ(count, 1);

  std::printf("[files] read_file inflates a .gz name\n");
  islet::write_file_atomic(folder + "/table.csv.gz", islet::gzip_compress("a,b\n1,2\n"));
  EXPECT_EQ(islet::read_file(folder + "/table.csv.gz"), "a,b\n1,2\n");

  std::printf("[files] write into a missing folder throws\n");
  EXPECT_THROW(islet::write_file_atomic(folder + "/absent/entry.txt", "x"), islet::Error);

  std::printf("[files] make_dirs and file_exists\n");
  islet::make_dirs(folder + "/a/b/c");
  EXPECT_TRUE(islet::file_exists(folder + "/a/b/c"));
  EXPECT_FALSE(islet::file_exists(folder + "/a/b/d"));
  fs::remove_all(folder);
}

// Message of write_file_atomic, or "" when it wrote
std::string write_error(const std::string& path, const std::string& content) {
  try {
    islet::write_file_atomic(path, content);
  } catch (const islet::Error& error) {
    return error.what();
  }
  return "";
}

// Files in a folder other than the named one
int others_in(const std::string& folder, const std::string& name) {
  int count = 0;
  for (const auto& entry : fs::directory_iterator(folder)) count += entry.path().filename() != name;
  return count;
}

TEST(Files, WriteErrorsGiveTheSystemReason) {
  std::string folder = fresh_folder("reasons");

  std::printf("[files] open: a missing folder\n");
  std::string message = write_error(folder + "/absent/entry.txt", "x");
  EXPECT_EQ(message.rfind("cannot write " + folder + "/absent/entry.txt.tmp.", 0), 0u) << message;
  EXPECT_NE(message.find(": No such file or directory"), std::string::npos) << message;

  // A file size limit makes the writes fail as a full disk does; the
  // signal it raises is ignored, so that write returns the error.
  rlimit saved{};
  ASSERT_EQ(getrlimit(RLIMIT_FSIZE, &saved), 0);
  auto old_handler = std::signal(SIGXFSZ, SIG_IGN);
  rlimit small = saved;
  small.rlim_cur = 1000;
  ASSERT_EQ(setrlimit(RLIMIT_FSIZE, &small), 0);
  std::printf("[files] write: 1 MB past a 1000-byte limit\n");
  const std::string large = write_error(folder + "/large.txt", std::string(1 << 20, 'x'));
  std::printf("[files] close: 2000 bytes, flushed by fclose past the limit\n");
  const std::string flushed = write_error(folder + "/flushed.txt", std::string(2000, 'x'));
  setrlimit(RLIMIT_FSIZE, &saved);
  std::signal(SIGXFSZ, old_handler);
  for (const auto& [name, text] : {std::pair<std::string, std::string>{"large.txt", large}, {"flushed.txt", flushed}}) {
    std::printf("[files]   %s\n", text.c_str());
    EXPECT_EQ(text.rfind("cannot write " + folder + "/" + name + ".tmp.", 0), 0u) << text;
    EXPECT_NE(text.find(": File too large"), std::string::npos) << text;
  }
  EXPECT_EQ(others_in(folder, ""), 0);

  std::printf("[files] rename: the target is a folder that holds a file\n");
  fs::create_directories(folder + "/taken");
  islet::write_file_atomic(folder + "/taken/inside.txt", "x");
  message = write_error(folder + "/taken", "x");
  EXPECT_EQ(message.rfind("cannot rename " + folder + "/taken.tmp.", 0), 0u) << message;
  EXPECT_NE(message.find(" to " + folder + "/taken: Is a directory"), std::string::npos) << message;
  EXPECT_EQ(others_in(folder, "taken"), 0);
  fs::remove_all(folder);
}

// Message of a check, or "" when it passed
std::string check_error(const std::function<void()>& check) {
  try {
    check();
  } catch (const islet::Error& error) {
    return error.what();
  }
  return "";
}

// Message of a check made as a user without root's right to write anywhere:
// as nobody when the test runs as root, in a child process either way
std::string unprivileged_error(const std::function<void()>& check) {
  int channel[2];
  if (::pipe(channel) != 0) return "no pipe";
  const pid_t child = ::fork();
  if (child == 0) {
    ::close(channel[0]);
    if (::geteuid() == 0 && (::setgid(65534) != 0 || ::setuid(65534) != 0)) ::_exit(2);
    const std::string message = check_error(check);
    if (::write(channel[1], message.data(), message.size()) < 0) ::_exit(3);
    ::_exit(0);
  }
  ::close(channel[1]);
  std::string message;
  char buffer[512];
  for (ssize_t count; (count = ::read(channel[0], buffer, sizeof buffer)) > 0;) message.append(buffer, count);
  ::close(channel[0]);
  int status = 0;
  ::waitpid(child, &status, 0);
  if (!WIFEXITED(status) || WEXITSTATUS(status) != 0) return "child failed with status " + std::to_string(status);
  return message;
}

TEST(Files, WritableFolderCheck) {
  const std::string folder = fresh_folder("writable_folder");
  fs::permissions(folder, fs::perms::all);
  std::ofstream(folder + "/plain") << "x";
  fs::create_directories(folder + "/locked");
  fs::permissions(folder + "/locked", fs::perms::owner_read | fs::perms::owner_exec | fs::perms::group_read |
                                          fs::perms::group_exec | fs::perms::others_read | fs::perms::others_exec);

  std::printf("[files] an existing folder, and folders still to be made one and three levels down\n");
  for (const std::string& path : {folder, folder + "/reports", folder + "/a/b/c"})
    EXPECT_EQ(check_error([&] { islet::check_writable_folder(path); }), "") << path;
  EXPECT_FALSE(fs::exists(folder + "/reports"));
  EXPECT_FALSE(fs::exists(folder + "/a"));
  EXPECT_EQ(others_in(folder, ""), 2);

  std::printf("[files] a plain file as the folder, and a folder below a plain file\n");
  std::string message = check_error([&] { islet::check_writable_folder(folder + "/plain"); });
  std::printf("[files]   %s\n", message.c_str());
  EXPECT_EQ(message, "cannot write into folder " + folder + "/plain: Not a directory");
  message = check_error([&] { islet::check_writable_folder(folder + "/plain/reports"); });
  std::printf("[files]   %s\n", message.c_str());
  EXPECT_EQ(message, "cannot make folder " + folder + "/plain/reports: Not a directory");

  std::printf("[files] a read-only folder, and a folder to be made in it\n");
  message = unprivileged_error([&] { islet::check_writable_folder(folder + "/locked"); });
  std::printf("[files]   %s\n", message.c_str());
  EXPECT_EQ(message, "cannot write into folder " + folder + "/locked: Permission denied");
  message = unprivileged_error([&] { islet::check_writable_folder(folder + "/locked/lib/tt"); });
  std::printf("[files]   %s\n", message.c_str());
  EXPECT_EQ(message, "cannot make folder " + folder + "/locked/lib/tt: Permission denied");
  EXPECT_EQ(unprivileged_error([&] { islet::check_writable_folder(folder); }), "");
  EXPECT_EQ(others_in(folder + "/locked", ""), 0);
  fs::remove_all(folder);
}

TEST(Files, WritableFileCheck) {
  const std::string folder = fresh_folder("writable_file");
  fs::permissions(folder, fs::perms::all);
  std::ofstream(folder + "/ring.csv") << "old";
  fs::create_directories(folder + "/reports");
  fs::create_directories(folder + "/locked");
  fs::permissions(folder + "/locked", fs::perms::owner_read | fs::perms::owner_exec | fs::perms::others_read |
                                          fs::perms::others_exec);

  std::printf("[files] a new file, an existing file, and a file whose folder is still to be made\n");
  EXPECT_EQ(check_error([&] { islet::check_writable_file(folder + "/new.csv", false); }), "");
  EXPECT_EQ(check_error([&] { islet::check_writable_file(folder + "/ring.csv", false); }), "");
  EXPECT_EQ(check_error([&] { islet::check_writable_file(folder + "/out/ring.csv", true); }), "");
  EXPECT_EQ(islet::read_file(folder + "/ring.csv"), "old");
  EXPECT_FALSE(fs::exists(folder + "/out"));

  std::printf("[files] a folder as the file, and a missing folder that will not be made\n");
  std::string message = check_error([&] { islet::check_writable_file(folder + "/reports", true); });
  std::printf("[files]   %s\n", message.c_str());
  EXPECT_EQ(message, "cannot write " + folder + "/reports: Is a directory");
  message = check_error([&] { islet::check_writable_file(folder + "/out/library.md", false); });
  std::printf("[files]   %s\n", message.c_str());
  EXPECT_EQ(message, "cannot write " + folder + "/out/library.md: No such file or directory");
  message = check_error([&] { islet::check_writable_file(folder + "/ring.csv/x.csv", true); });
  std::printf("[files]   %s\n", message.c_str());
  EXPECT_EQ(message, "cannot write " + folder + "/ring.csv/x.csv: Not a directory");

  std::printf("[files] a file in a read-only folder\n");
  message = unprivileged_error([&] { islet::check_writable_file(folder + "/locked/ring.csv", true); });
  std::printf("[files]   %s\n", message.c_str());
  EXPECT_EQ(message, "cannot write " + folder + "/locked/ring.csv: Permission denied");
  EXPECT_EQ(others_in(folder, "ring.csv"), 2);
  fs::remove_all(folder);
}

// End a writer that a file size limit stopped, as islet's stop signals do
void remove_and_exit(int) {
  islet::remove_temporaries_now();
  ::_exit(7);
}

TEST(Files, SignalHandlerRemovesTheTemporaryBeingWritten) {
  std::printf("[files] a handler of SIGXFSZ that removes the temporaries, 1 MB past a 1000-byte limit\n");
  const std::string folder = fresh_folder("signal");
  const pid_t child = ::fork();
  if (child == 0) {
    std::signal(SIGXFSZ, remove_and_exit);
    rlimit small{};
    ::getrlimit(RLIMIT_FSIZE, &small);
    small.rlim_cur = 1000;
    ::setrlimit(RLIMIT_FSIZE, &small);
    islet::write_file_atomic(folder + "/large.txt", std::string(1 << 20, 'x'));
    ::_exit(0);
  }
  int status = 0;
  ASSERT_EQ(::waitpid(child, &status, 0), child);
  std::printf("[files]   the writer exited with %d, leaving %d files\n", WEXITSTATUS(status), others_in(folder, ""));
  EXPECT_TRUE(WIFEXITED(status) && WEXITSTATUS(status) == 7) << status;
  EXPECT_EQ(others_in(folder, ""), 0);
  fs::remove_all(folder);
}

}  // namespace

// Comma-separated tables

TEST(Table, RowsFollowTheHeaderAndNameTheirLines) {
  std::cout << "table: comments, blank lines, the header and two rows\n";
  const std::string text = "# written by a test\n\na,b,c\n1,x,2.5\n\n# between\n3,y,-4\n";
  const auto rows = islet::read_table(text, "t.csv", "a,b,c", "a test table");
  ASSERT_EQ(rows.size(), 2u);
  EXPECT_EQ(rows[0].line, 4);
  EXPECT_EQ(rows[1].where, "t.csv:7");
  EXPECT_EQ(rows[1].fields, (std::vector<std::string>{"3", "y", "-4"}));
  EXPECT_DOUBLE_EQ(rows[0].number(2, "c", true), 2.5);
  EXPECT_DOUBLE_EQ(rows[1].number(2, "c", false), -4);
}

TEST(Table, GarbledTablesAndFieldsAreRefusedByLine) {
  std::cout << "table: a wrong header, no header, a short row and bad numbers\n";
  auto message = [](const std::function<void()>& action) {
    try {
      action();
    } catch (const std::exception& error) {
      return std::string(error.what());
    }
    return std::string();
  };
  EXPECT_EQ(message([] { islet::read_table("a,b\n", "t.csv", "a,b,c", "x"); }), "t.csv:1: expected the header a,b,c");
  EXPECT_EQ(message([] { islet::read_table("# only\n", "t.csv", "a,b,c", "a test table"); }),
            "t.csv: no header line, so it is not a test table");
  EXPECT_EQ(message([] { islet::read_table("a,b,c\n1,2\n", "t.csv", "a,b,c", "x"); }),
            "t.csv:2: 2 fields where the header has 3");
  EXPECT_EQ(message([] { islet::read_table("a,b,c\n1,2,3,4\n", "t.csv", "a,b,c", "x"); }),
            "t.csv:2: 4 fields where the header has 3");
  const auto rows = islet::read_table("a,b,c\n0,1e400,7x\n,-1e-300,nan\n", "t.csv", "a,b,c", "x");
  EXPECT_EQ(message([&] { rows[0].number(0, "a", true); }), "t.csv:2: a '0' is not a positive number");
  EXPECT_DOUBLE_EQ(rows[0].number(0, "a", false), 0);
  EXPECT_EQ(message([&] { rows[0].number(1, "b", false); }), "t.csv:2: b '1e400' is not a number");
  EXPECT_EQ(message([&] { rows[0].number(2, "c", false); }), "t.csv:2: c '7x' is not a number");
  EXPECT_EQ(message([&] { rows[1].number(0, "a", false); }), "t.csv:3: a '' is not a number");
  EXPECT_EQ(message([&] { rows[1].number(1, "b", true); }), "t.csv:3: b '-1e-300' is not a positive number");
  EXPECT_EQ(message([&] { rows[1].number(2, "c", false); }), "t.csv:3: c 'nan' is not a number");
}
