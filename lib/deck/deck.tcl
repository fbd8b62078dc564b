# forge::deck -- placeholder until its package lands.
namespace eval forge::deck {}
package provide forge::deck 0.1
